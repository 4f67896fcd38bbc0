.subckt osalna_core b1 e1 c2 vbn trim0 trim1 trim2 trim3 trim4 en itest vdd vss vddl
xptat vpg en pd pdb pdcb vdd vss ptat_ref
xdac vpg trim0 trim1 trim2 trim3 trim4 iref itest pdcb vdd vss trim_dac
xbias iref b1 vcas vbn pd pdb vdd vddl vss bias_dist
xlna b1 e1 c2 vcas vddl vss lna_stage
.ends osalna_core
