* a model header with no .temp line
.option seed=1
.param vdd=1.2
