#!/bin/sh
# Magic's own extraction of two small finger devices, through signoff
set -e
: "${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module}"
cd "$(dirname "$0")/../../.."
"$PYTHON_EXE" tests/cases/merge/fingers.py p12 pmosHV 12 build/merge_cases
"$PYTHON_EXE" tests/cases/merge/fingers.py n4 nmosHV 4 build/merge_cases
signoff extract tests/cases/merge/fingers.toml p12 n4 --out build/merge_cases/signoff --to build/merge_cases
cp build/merge_cases/p12.spice build/merge_cases/n4.spice tests/cases/merge/
