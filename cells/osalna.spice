.subckt osalna rfin rfout trim0 trim1 trim2 trim3 trim4 en itest vdd vss vsse vsso
xcore b1 e1 c2 vbn trim0 trim1 trim2 trim3 trim4 en itest vdd vss vddl osalna_core

* INPUT MATCH
* Le returns on vsse, a pin of its own, so the output stage's return current
* never flows in Q1's emitter path.
xcin rfin input cap_cmim w=55u l=55u    ; 4.5 pF, keeps Lb short for its loss
xlb input b1 coil l=1.2n    ; noise match centred on 5.8 GHz with Cbe and Le
xle e1 vsse coil_emitter l=0.3n

* LOAD
xlc vddl c2 coil l=0.56n    ; with xct and c2's own capacitance, 5.8 GHz

xbuf c2 vbn rfout vdd vddl vsse vsso vss ef_buffer

* WIRE LOADS
* Estimates for the wires from the core's pins to the coils and to the buffer
xwb1 b1 vss cparasitic c=30f     ; Lb and RB feed
xwe1 e1 vss cparasitic c=30f     ; emitter bus to Le
xwc2 c2 vss cparasitic c=20f     ; core to Lc and the buffer
xwvbn vbn vss cparasitic c=10f   ; core to the sink's bases
xwvddl vddl vss cparasitic c=20f ; core and Lc to the load's decoupling
.ends osalna
