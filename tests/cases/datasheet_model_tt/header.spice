* tt
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=3.3
.param vcore=1.2
