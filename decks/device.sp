* walef device bench: %KIND% devices at %SECTION% (%TEMP% C)
* Every device is diode-connected and fed by its own ideal current source. One
* DC sweep a device; the other sources stay at their starting current.
.lib %MODELS% %SECTION%
.temp %TEMP%
.option %OPTIONS%
vsupply supply 0 %SUPPLY%
%DEVICES%
.end
