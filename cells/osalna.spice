.subckt osalna rfin rfout trim0 trim1 trim2 trim3 trim4 itest vdd gnd
xcore b1 e1 c2 vbn trim0 trim1 trim2 trim3 trim4 itest vdd gnd osalna_core

* INPUT MATCH
xcin rfin input cap_cmim w=40u l=40u
xlb input b1 coil l=1.4n    ; tunes out Ct less Le and Cin
xle e1 gnd coil_emitter l=0.3n

* LOAD
xlc vdd c2 coil l=3n    ; resonates c2 near 5.8 GHz
xrl vdd c2 gnd rppd w=2u l=1u    ; 165 ohm, S21 of 15.7 dB

xbuf c2 vbn rfout vdd gnd ef_buffer
.ends osalna
