trim_dac and ptat_ref lv device voltages over a 1 us ramp, codes 0 16 31, itest held at 0.3 V and open
.param code=16 rtest=1
.param b0='code-2*floor(code/2)' b1='floor(code/2)-2*floor(code/4)' b2='floor(code/4)-2*floor(code/8)'
.param b3='floor(code/8)-2*floor(code/16)' b4='floor(code/16)-2*floor(code/32)'

xref vpg vdd pd pdb pdcb vdd 0 ptat_ref    ; en rides on the supply
xdac vpg trim0 trim1 trim2 trim3 trim4 iref itest pdcb vdd 0 trim_dac

vdd vdd 0 pwl(0 0 1u {vdd})
vref iref 0 0.35
rtest itest held {rtest}    ; 1 ohm held by the tester, 1 Tohm open
vtest held 0 0.3
et0 trim0 0 vdd 0 {b0}
et1 trim1 0 vdd 0 {b1}
et2 trim2 0 vdd 0 {b2}
et3 trim3 0 vdd 0 {b3}
et4 trim4 0 vdd 0 {b4}

.control
save v(vdd) v(vpg) v(xdac.legi0) v(xdac.legi1) v(xdac.legi2) v(xdac.legi3) v(xdac.legi4) v(xdac.legt0) v(xdac.legt1) v(xdac.legt2) v(xdac.legt3) v(xdac.legt4) v(xdac.nbias) v(xdac.sumi) v(xdac.sumt) v(xref.m1d) v(xref.sn)
let worst = 0
foreach rt 1 1e12
  foreach c 0 16 31
    alterparam code=$c
    alterparam rtest=$rt
    reset
    tran 5n 6u 0 20n uic
    let vv = vecmax(abs(v(vdd)-v(xref.m1d)))
    let x = vecmax(abs(v(vdd)-v(vpg)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let x = vecmax(abs(v(vpg)-v(xref.m1d)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let ref_m1_$c = vv
    let worst = 0.5*(worst+vv+abs(worst-vv))
    let vv = vecmax(abs(v(vdd)-v(vpg)))
    let x = vecmax(abs(v(vdd)-v(vpg)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let x = vecmax(abs(v(vpg)-v(vpg)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let ref_m2_$c = vv
    let worst = 0.5*(worst+vv+abs(worst-vv))
    let vv = vecmax(abs(v(vdd)-v(xref.sn)))
    let x = vecmax(abs(v(vdd)-v(vpg)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let x = vecmax(abs(v(vpg)-v(xref.sn)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let ref_ms_$c = vv
    let worst = 0.5*(worst+vv+abs(worst-vv))
    let vv = vecmax(abs(v(vdd)-v(xdac.sumi)))
    let x = vecmax(abs(v(vdd)-v(vpg)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let x = vecmax(abs(v(vpg)-v(xdac.sumi)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let dac_fix_$c = vv
    let worst = 0.5*(worst+vv+abs(worst-vv))
    let vv = vecmax(abs(v(vdd)-v(xdac.sumt)))
    let x = vecmax(abs(v(vdd)-v(vpg)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let x = vecmax(abs(v(vpg)-v(xdac.sumt)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let dac_fixt_$c = vv
    let worst = 0.5*(worst+vv+abs(worst-vv))
    let vv = vecmax(abs(v(vdd)-v(xdac.nbias)))
    let x = vecmax(abs(v(vdd)-v(vpg)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let x = vecmax(abs(v(vpg)-v(xdac.nbias)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let dac_mb_$c = vv
    let worst = 0.5*(worst+vv+abs(worst-vv))
    let vv = vecmax(abs(v(vdd)-v(xdac.legi0)))
    let x = vecmax(abs(v(vdd)-v(vpg)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let x = vecmax(abs(v(vpg)-v(xdac.legi0)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let dac_leg0_$c = vv
    let worst = 0.5*(worst+vv+abs(worst-vv))
    let vv = vecmax(abs(v(vdd)-v(xdac.legt0)))
    let x = vecmax(abs(v(vdd)-v(vpg)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let x = vecmax(abs(v(vpg)-v(xdac.legt0)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let dac_legt0_$c = vv
    let worst = 0.5*(worst+vv+abs(worst-vv))
    let vv = vecmax(abs(v(vdd)-v(xdac.legi1)))
    let x = vecmax(abs(v(vdd)-v(vpg)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let x = vecmax(abs(v(vpg)-v(xdac.legi1)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let dac_leg1_$c = vv
    let worst = 0.5*(worst+vv+abs(worst-vv))
    let vv = vecmax(abs(v(vdd)-v(xdac.legt1)))
    let x = vecmax(abs(v(vdd)-v(vpg)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let x = vecmax(abs(v(vpg)-v(xdac.legt1)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let dac_legt1_$c = vv
    let worst = 0.5*(worst+vv+abs(worst-vv))
    let vv = vecmax(abs(v(vdd)-v(xdac.legi2)))
    let x = vecmax(abs(v(vdd)-v(vpg)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let x = vecmax(abs(v(vpg)-v(xdac.legi2)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let dac_leg2_$c = vv
    let worst = 0.5*(worst+vv+abs(worst-vv))
    let vv = vecmax(abs(v(vdd)-v(xdac.legt2)))
    let x = vecmax(abs(v(vdd)-v(vpg)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let x = vecmax(abs(v(vpg)-v(xdac.legt2)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let dac_legt2_$c = vv
    let worst = 0.5*(worst+vv+abs(worst-vv))
    let vv = vecmax(abs(v(vdd)-v(xdac.legi3)))
    let x = vecmax(abs(v(vdd)-v(vpg)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let x = vecmax(abs(v(vpg)-v(xdac.legi3)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let dac_leg3_$c = vv
    let worst = 0.5*(worst+vv+abs(worst-vv))
    let vv = vecmax(abs(v(vdd)-v(xdac.legt3)))
    let x = vecmax(abs(v(vdd)-v(vpg)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let x = vecmax(abs(v(vpg)-v(xdac.legt3)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let dac_legt3_$c = vv
    let worst = 0.5*(worst+vv+abs(worst-vv))
    let vv = vecmax(abs(v(vdd)-v(xdac.legi4)))
    let x = vecmax(abs(v(vdd)-v(vpg)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let x = vecmax(abs(v(vpg)-v(xdac.legi4)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let dac_leg4_$c = vv
    let worst = 0.5*(worst+vv+abs(worst-vv))
    let vv = vecmax(abs(v(vdd)-v(xdac.legt4)))
    let x = vecmax(abs(v(vdd)-v(vpg)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let x = vecmax(abs(v(vpg)-v(xdac.legt4)))
    let vv = 0.5*(vv+x+abs(vv-x))
    let dac_legt4_$c = vv
    let worst = 0.5*(worst+vv+abs(worst-vv))
    echo code $c rtest $rt
    print ref_m1_$c ref_m2_$c ref_ms_$c dac_fix_$c dac_fixt_$c dac_mb_$c dac_leg0_$c dac_legt0_$c dac_leg1_$c dac_legt1_$c dac_leg2_$c dac_legt2_$c dac_leg3_$c dac_legt3_$c dac_leg4_$c dac_legt4_$c
    destroy tran1
  end
end
print worst
.endc
.end
