# the datasheet's curves, drawn by make datasheet from the tables in doc/records/

set terminal pngcairo size 640,420 font "DejaVu Sans,10" linewidth 1.5 noenhanced
set datafile commentschars "#"
set key autotitle columnheader
set grid
corners = "tt ss_hot ss_cold ff_cold"
records = "doc/records/"

# response over the tuning range at tt
set output "doc/response_tt.png"
set logscale x
set xrange [1:12]
set yrange [-70:5]
set xtics (1, 1.5, 2, 3, 4, 6, 8, 10)
set xlabel "frequency (MHz)"
set ylabel "differential gain (dB)"
set key bottom right
set title "Response over the tuning range, tt (transistors, extracted core)"
plot for [column=2:6] records."response_tt.txt" using ($1 / 1e6):column with lines \
    title word("4µA 32µA 3.0MHz 3.5MHz 4.0MHz", column - 1)

# response at the four corners tuned to 3.5 MHz
set output "doc/response_corners.png"
set title "Tuned to 3.5 MHz at the four corners (transistors, extracted core)"
plot for [column=2:5] records."response_corners.txt" using ($1 / 1e6):column with lines \
    title word(corners, column - 1)

# input-referred noise density tuned to 4.0 MHz
set output "doc/noise_4m0.png"
set logscale y
set xrange [2.5:6]
set xtics (2.5, 3, 3.5, 4, 4.5, 5, 6)
set yrange [100:2000]
set ytics (100, 150, 200, 300, 500, 700, 1000, 1500, 2000)
set ylabel "input noise density (nV/√Hz)"
set format y "%g"
set key top right
set title "Input-referred noise, tuned to 4.0 MHz (transistors, extracted core)"
plot for [column=2:5] records."noise_4m0.txt" using ($1 / 1e6):column with lines \
    title word(corners, column - 1)
unset logscale y
set ytics autofreq

# centre against tuning current, model sweep and transistor ends
set output "doc/centre_sweep.png"
set logscale xy
set xrange [3.5:36]
set yrange [1.2:10]
set xtics (4, 8, 16, 32)
set ytics (1.5, 2, 3, 4, 6, 8)
set format x "%g"
set xlabel "tuning current (µA)"
set ylabel "centre (MHz)"
set key top left
set title "Centre against tuning current (lines model, points transistors)"
plot for [i=1:4] records."sweep_".word(corners, i).".txt" using 1:2 with lines \
    linecolor i title word(corners, i), \
    for [i=1:4] records."sweep_transistors_".word(corners, i).".txt" using 1:2 with points \
    pointtype 7 linecolor i notitle, \
    3.0 with lines dashtype 2 linecolor "gray" notitle, \
    4.0 with lines dashtype 2 linecolor "gray" notitle
unset logscale xy
set xtics autofreq
set ytics autofreq

# hd3 against input level at 3.0 and 4.0 MHz, tt
set output "doc/hd3_level.png"
set logscale x
set xrange [40:500]
set xtics (50, 100, 200, 400)
set yrange [-80:-30]
set xlabel "input level (mV peak, differential)"
set ylabel "HD3 (dBc)"
set key bottom right
set title "HD3 at the centre, tt (lines model, dotted beyond its fitted range, points transistors)"
plot records."hd3_model_tt.txt" using 1:($6 > 0 ? $2 : 1/0) with lines linecolor 1 title "3.0 MHz", \
    records."hd3_model_tt.txt" using 1:($7 > 0 ? $3 : 1/0) with lines linecolor 2 title "4.0 MHz", \
    records."hd3_model_tt.txt" using 1:($6 > 0 ? 1/0 : $2) with lines dashtype 3 linecolor 1 notitle, \
    records."hd3_model_tt.txt" using 1:($7 > 0 ? 1/0 : $3) with lines dashtype 3 linecolor 2 notitle, \
    records."hd3_transistors_tt.txt" using 1:2 with points pointtype 7 linecolor 1 notitle, \
    records."hd3_transistors_tt.txt" using 1:3 with points pointtype 7 linecolor 2 notitle, \
    -40 with lines dashtype 2 linecolor "gray" title "limit"

# two-tone intermodulation, tuned to 3.5 MHz
set output "doc/twotone.png"
set xrange [8:250]
set xtics (10, 20, 50, 100, 200)
set yrange [-70:0]
set xlabel "level of each tone (mV peak, differential)"
set ylabel "IM3 (dBc)"
set key bottom right
set title "IM3, tones at 3.45 and 3.55 MHz (model, open beyond its fit; crosses transistors)"
plot for [i=1:4] records."im3_model_".word(corners, i).".txt" using 1:2 with lines \
        linecolor i title word(corners, i), \
    for [i=1:4] records."im3_model_".word(corners, i).".txt" using 1:($7 > 0 ? $2 : 1/0) with points \
        pointtype 7 linecolor i notitle, \
    for [i=1:4] records."im3_model_".word(corners, i).".txt" using 1:($7 > 0 ? 1/0 : $2) with points \
        pointtype 6 linecolor i notitle, \
    records."im3_transistors_tt.txt" using 1:2 with points pointtype 2 pointsize 2 linecolor 1 \
        title "tt, transistors"

# gain and phase change of a 50 mV carrier at 3.5 MHz under one blocker, tt and ff_cold
set output "doc/blocking.png"
set terminal pngcairo size 900,420 font "DejaVu Sans,10" linewidth 1.5 noenhanced
unset logscale x
set xrange [0:550]
set xtics autofreq
set xlabel "blocker level (mV peak, differential)"
set key bottom left
set multiplot layout 1,2 title "One blocker on a 3.5 MHz carrier (transistors)"
set yrange [*:0.5]
set ylabel "change of carrier gain (dB)"
set title "gain"
plot for [corner in "tt ff_cold"] records."blocking_".corner.".txt" using 1:2 with linespoints \
        pointtype 7 title corner." 1.8 MHz", \
    for [corner in "tt ff_cold"] records."blocking_".corner.".txt" using 1:4 with linespoints \
        pointtype 5 title corner." 6.9 MHz", \
    -1 with lines dashtype 2 linecolor "gray" title "-1 dB"
set yrange [*:*]
set ylabel "change of carrier phase (degrees)"
set title "phase"
plot for [corner in "tt ff_cold"] records."blocking_".corner.".txt" using 1:3 with linespoints \
        pointtype 7 title corner." 1.8 MHz", \
    for [corner in "tt ff_cold"] records."blocking_".corner.".txt" using 1:5 with linespoints \
        pointtype 5 title corner." 6.9 MHz", \
    -10 with lines dashtype 2 linecolor "gray" title "-10 deg", \
    10 with lines dashtype 2 linecolor "gray" notitle
unset multiplot

# tuning current from power-up with the loop running, 4.0 MHz clock, tt
set output "doc/lock_powerup.png"
set terminal pngcairo size 640,420 font "DejaVu Sans,10" linewidth 1.5 noenhanced
set xrange [0:*]
set yrange [0:*]
set xlabel "time from power-up (µs)"
set ylabel "tuning current (µA)"
set key bottom right
set title "Lock from power-up, 4.0 MHz clock, tt (transistors)"
plot records."powerup_tt.txt" using 1:2 with lines title "itune"
