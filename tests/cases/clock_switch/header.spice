* Made-up signoff header for the made-up cells, which need no device models
.option seed=1
.temp 25
.param vdd=1.2
