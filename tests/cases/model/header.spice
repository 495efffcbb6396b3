.param vdd=3.3
