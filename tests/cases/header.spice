.param vdd=1.5
