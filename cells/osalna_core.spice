.subckt osalna_core b1 e1 c2 vbn trim0 trim1 trim2 trim3 trim4 itest vdd vss vddl
xptat vpg vdd vss ptat_ref
xdac vpg trim0 trim1 trim2 trim3 trim4 iref itest vdd vss trim_dac
xbias iref b1 vcas vbn vdd vddl vss bias_dist
xlna b1 e1 c2 vcas vddl vss lna_stage
.ends osalna_core
