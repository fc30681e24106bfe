* ff cfac=0.85 rfac=0.85 temp=100.0 vdd=0.665 vddq=0.665
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.option seed=1 
.temp 100.0
.param vdd=0.665
.param vddq=0.665
.param rfac=0.85
.param cfac=0.85
.param wire=1
