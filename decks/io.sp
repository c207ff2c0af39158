* walef io bench: %CELL% at %CORNER% (%SECTION%, %VDD% V, io %IOVDD% V, %TEMP% C)
* The level shifter as the kit's io netlist holds it, on its core supply
* vdd and io supply iovdd, with the lv and hv models at the same section.
* Every input is the driver edge between its own from and to levels, from t1
* and ramp seconds a unit of the edge, as in the cell bench.
.lib %LV_MODELS% %SECTION%
.lib %HV_MODELS% %SECTION%
.temp %TEMP%
.option %OPTIONS%
.param t1=20p ramp=60p
%PARAMS%
%NETLIST%
vvdd vdd 0 %VDD%
viovdd iovdd 0 %IOVDD%
vvss vss 0 0
%SOURCES%
%LOADS%
xdut %PORTS% %CELL%
.end
