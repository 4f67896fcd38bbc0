.subckt osalna_core b1 e1 c2 vbn trim0 trim1 trim2 trim3 trim4 itest vdd gnd
xptat vpg vdd gnd ptat_ref
xdac vpg trim0 trim1 trim2 trim3 trim4 iref itest vdd gnd trim_dac
xbias iref b1 vcas vbn vdd gnd bias_dist
xlna b1 e1 c2 vcas gnd lna_stage
.ends osalna_core
