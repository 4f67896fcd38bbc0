* IDEAL REFERENCE
* Stands in for ptat_ref and trim_dac in block benches: iref is I0 x T/300.15 K
* with I0 = 875 uA, and itest is an eighth of it.
.subckt ptat_ref vpg en pd pdb pdcb vdd gnd
rpg vpg vdd 1meg
vpd pd gnd 0    ; always powered up
vpdb pdb vdd 0
vpdcb pdcb vdd 0
.ends ptat_ref

.subckt trim_dac vpg trim0 trim1 trim2 trim3 trim4 iref itest pdb vdd gnd
biref vdd iref i = 875u*(temper+273.15)/300.15
bitest vdd itest i = 875u/8*(temper+273.15)/300.15
.ends trim_dac
