ptat_ref start-up from 0 V on 1 us and 100 us supply ramps, trim_dac at code 16 as load
.param tramp=1u

xref vpg vcore pd pdb pdcb vcore 0 ptat_ref    ; en rides on the supply
xdac vpg 0 0 0 0 trim4 iref itest pdcb vdd 0 trim_dac

vdd vdd 0 pwl(0 0 {tramp} {vdd})
vcore vdd vcore 0
vref iref 0 0.35
vtest itest 0 0.4
et4 trim4 0 vdd 0 1

.control
save v(vdd) v(vpg) i(vref) i(vcore) i(vtest)
foreach tr 1u 100u
  alterparam tramp=$tr
  reset
  let tstop = $tr + 40u
  let tfrom = $tr + 35u
  tran 20n $&tstop 0 100n uic
  let iout = i(vref)
  let icore = i(vcore)
  meas tran ifinal avg iout from=$&tfrom to=$&tstop
  meas tran corefinal avg icore from=$&tfrom to=$&tstop
  let err = abs(iout/ifinal-1)
  meas tran tsettle when err=0.01 cross=last
  let late = tsettle - $tr
  let settle_after_ramp = 0.5*(late+abs(late))
  let half = 0.5*corefinal
  meas tran tstart when icore=half rise=1
  meas tran vdd_at_start find v(vdd) at=tstart
  meas tran icore_peak max icore
  print ifinal corefinal settle_after_ramp vdd_at_start icore_peak
  destroy all
end
.endc
.end
