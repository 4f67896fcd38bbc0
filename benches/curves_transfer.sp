osalna trim transfer at 27 C and 1.5 V
* The tester's condition: itest held at 0.4 V. Every code is a one-point supply
* sweep, so wrdata appends one row with its scale, in code order.

.include fixture.inc
vsupply supply 0 1.5
rsource rfin 0 50
rload rfout 0 50

.control
.include draw_check.inc

* CODES 0 TO 31
alter rtest resistance=1e-3
alter vtest dc=0.4
alter vsupply dc=1.5
option temp=27
.include saves.inc
save i(vtest)
set appendwrite
foreach bit4 0 1
  alter et4 gain=$bit4
  foreach bit3 0 1
    alter et3 gain=$bit3
    foreach bit2 0 1
      alter et2 gain=$bit2
      foreach bit1 0 1
        alter et1 gain=$bit1
        foreach bit0 0 1
          alter et0 gain=$bit0
          dc vsupply 1.5 1.5 0.1
          .include probes.inc
          let reading = i(vtest)
          wrdata transfer.txt iref reading
        end
      end
    end
  end
end
.endc
.end
