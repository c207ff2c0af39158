* walef cell bench: %CELL% at %CORNER% (%SECTION%, %VDD% V, %TEMP% C)
* Every input is the driver edge between its own from and to levels, from t1
* and ramp seconds a unit of the edge, so one circuit serves logic,
* capacitance and arc runs by alterparam and reset.
.lib %MODELS% %SECTION%
.temp %TEMP%
.option %OPTIONS%
.param t1=20p ramp=60p
%PARAMS%
%NETLIST%
vvdd vdd 0 %VDD%
vvss vss 0 0
%SOURCES%
%LOADS%
xdut %PORTS% %CELL%
.end
