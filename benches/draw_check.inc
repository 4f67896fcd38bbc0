* DRAW CHECK
* The trim reading is taken again at code 16, 27 C and 1.5 V with the pin held
* at 0.4 V, then the run's own code, supply and temperature are restored.
alter et0 gain=0
alter et1 gain=0
alter et2 gain=0
alter et3 gain=0
alter et4 gain=1
alter rtest resistance=1e-3
alter vtest dc=0.4
alter vsupply dc=1.5
option temp=27
op
let itest_check = i(vtest)
echo "itest_check = $&itest_check"
alter et0 gain=$&b0
alter et1 gain=$&b1
alter et2 gain=$&b2
alter et3 gain=$&b3
alter et4 gain=$&b4
alter rtest resistance=$&rtest
alter vtest dc=$&vtest
alter vsupply dc=$&vsup
option temp=$&tcorner
