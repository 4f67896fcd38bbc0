.subckt osalna rfin rfout trim0 trim1 trim2 trim3 trim4 itest vdd vss vsse vsso
xcore b1 e1 c2 vbn trim0 trim1 trim2 trim3 trim4 itest vdd vss osalna_core

* INPUT MATCH
* Le returns on vsse, a pin of its own, so the output stage's return current
* never flows in Q1's emitter path.
xcin rfin input cap_cmim w=40u l=40u
xlb input b1 coil l=1.5n    ; tunes out Ct less Le and Cin
xle e1 vsse coil_emitter l=0.3n

* LOAD
xlc vdd c2 coil l=3n    ; resonates c2 near 5.8 GHz
xrl vdd c2 vss rppd w=2u l=1u    ; 165 ohm, S21 of 15.7 dB

xbuf c2 vbn rfout vdd vsso vss ef_buffer

* SUPPLY DECOUPLING
* Returns on vsso with the buffer, which closes the output current's loop
* there. On the core's vss the shared ground path took K below 1.
xcdec1 vdd decap cap_cmim w=71u l=71u    ; 30 pF in four MIMs of the largest legal area
xcdec2 vdd decap cap_cmim w=71u l=71u
xcdec3 vdd decap cap_cmim w=71u l=71u
xcdec4 vdd decap cap_cmim w=71u l=71u
xrdec decap vsso vss rsil w=20u l=0.5u    ; 0.6 ohm with its heads, damps the package resonance

* WIRE LOADS
* Estimates for the wires from the core's pins to the parts outside it
xwb1 b1 vss cparasitic c=30f    ; Lb and RB feed
xwe1 e1 vss cparasitic c=30f    ; emitter bus to Le
xwc2 c2 vss cparasitic c=20f    ; collector to Lc and Q4
.ends osalna
