osalna buffer alone, gain from c2 to rfout at 5.8 GHz into 50 ohm

xbuf c2 vbn rfout vdd vddl vsse vsso vss ef_buffer

* PACKAGE
vboard board 0 {vdd}
rsupply board supply 0.2
lsupply supply vdd 1n
lvss vss 0 0.1n
lvsse vsse 0 0.1n
vsink vsso sink 0    ; meters the sink's current
lvsso sink 0 0.1n

* LOAD COIL
xlc vddl c2 coil l=0.56n

* SINK BIAS
* A replica of 4 instances at the reference current, whose collector feeds its own
* base through 4 RB and the sink's through RB, so both drops match and the sink runs
* at the replica's density, as the helper arranges in the macro.
bref vdd iref i = 875u * (temper + 273.15) / 300.15
vreplica iref collector 0    ; meters the replica's current
xqr1 collector base vss vss npn13G2 Nx=1
xqr2 collector base vss vss npn13G2 Nx=1
xqr3 collector base vss vss npn13G2 Nx=1
xqr4 collector base vss vss npn13G2 Nx=1
xrr collector base vss rppd w=1u l=38.3u    ; 10 kohm
xrn collector vbn vss rppd w=1u l=9.45u     ; 2.5 kohm

* SIGNAL AND LOAD
* 1 kohm in series keeps the generator well above the load's impedance at c2, as
* the cascode's collector is.
vsignal generator 0 dc 0 ac 1
rgenerator generator source 50
rsource source block 1k
cblock block c2 10p
rload rfout 0 50

.control
op
let sink_ratio = i(vsink) / (4 * i(vreplica))
echo "sink_ratio = $&sink_ratio"
ac lin 1 5.8e9 5.8e9
let gain = db(v(rfout) / v(c2))
echo "gain_db = $&gain"
.endc
.end
