* Series R gives Q = 15 at 5.8 GHz.
.subckt coil a b l=1n
l1 a mid {l}
r1 mid b {2*3.14159265*5.8e9*l/15}
.ends coil

* Emitter coil with the ground return that extraction never shows
.subckt coil_emitter a b l=0.3n
l1 a mid {l}
r1 mid return {2*3.14159265*5.8e9*l/15}
l2 return b 0.1n    ; estimated emitter ground return
.ends coil_emitter
