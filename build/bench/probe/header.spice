* tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param res_scale=1
.param cap_scale=1
.param wire_scale=1
