osalna production trim reading
* The tester applies code 16 and reads itest at 27 C and 1.5 V with the pin at 0.4 V.

.include fixture.inc
vsupply supply 0 1.5
rsource rfin 0 50
rload rfout 0 50

.control
option temp=27
op
let itest_code16 = i(vtest)
echo "itest_code16 = $&itest_code16"
.endc
.end
