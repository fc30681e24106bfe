* ss cfac=1.15 rfac=1.15 temp=0.0 vdd=0.665 vddq=0.665
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1 
.temp 0.0
.param vdd=0.665
.param vddq=0.665
.param rfac=1.15
.param cfac=1.15
.param wire=1
