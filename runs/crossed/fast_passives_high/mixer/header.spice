* ff cfac=1.15 rfac=1.15 temp=0.0 vdd=0.735 vddq=0.735
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.option seed=1 
.temp 0.0
.param vdd=0.735
.param vddq=0.735
.param rfac=1.15
.param cfac=1.15
.param wire=1
