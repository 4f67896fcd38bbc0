npn13G2 two-port at an operating point of the macro
* Common emitter, fed through bias tees at the terminal voltages that the device
* sees in the macro, substrate included.

vbase base_bias 0 {device_vb}
lbase base_bias base 1
cbase port_base base 1
vport1 port_base 0 dc 0 ac 1 portnum 1 z0 50

vcollector collector_bias 0 {device_vc}
lcollector collector_bias collector 1
ccollector port_collector collector 1
vport2 port_collector 0 dc 0 ac 1 portnum 2 z0 50

vemitter emitter 0 {device_ve}
vsubstrate substrate 0 {device_vs}
xq collector base emitter substrate npn13G2 Nx=1

.control
op
let device_ic = @q.xq.qnpn13g2[ic]
let device_ib = @q.xq.qnpn13g2[ib]
echo "device_ic = $&device_ic"
echo "device_ib = $&device_ib"
sp lin 200 0.1g 20g
wrdata device_sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
