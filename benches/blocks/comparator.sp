* comparator bench
.include cells/comparator.spice

* supply
VDD vdd 0 {vdd}

* inputs at 0.2 V common mode, +1 mV, then -1 mV, then +1 mV
VCM cm 0 0.2
VDIF dif 0 pwl(0 1m 7.5u 1m 7.6u -1m 13.5u -1m 13.6u 1m)
EINP inps cm dif 0 0.5
EINN inns cm dif 0 -0.5
RINP inps inp 100k
RINN inns inn 100k
CINP inp 0 50f
CINN inn 0 50f

* control lines with 20 ns edges through a source resistance
VSTR strs 0 pwl(0 0 2u 0 2.02u {vdd} 4u {vdd} 4.02u 0 8u 0 8.02u {vdd} 10u {vdd} 10.02u 0
+ 14u 0 14.02u {vdd} 16u {vdd} 16.02u 0)
VEQ eqs 0 pwl(0 {vdd} 1u {vdd} 1.02u 0 6u 0 6.02u {vdd} 7u {vdd} 7.02u 0 12u 0 12.02u {vdd}
+ 13u {vdd} 13.02u 0)
RSTR strs strobe 1k
REQ eqs eq 1k

XCMP vdd 0 inp inn strobe eq cmp comparator
CLOAD cmp 0 5f

* levels about mid-supply for timing
BSTROBEMID strobe_mid 0 V = v(strobe) - v(vdd) / 2
BCMPMID cmp_mid 0 V = v(cmp) - v(vdd) / 2

.control
set num_threads=1
option method=gear reltol=1e-4
tran 5n 18u
let half = {vdd} / 2
meas tran cmp_first find v(cmp) at=3.9u
meas tran cmp_first_held find v(cmp) at=5.5u
meas tran cmp_cleared find v(cmp) at=7.5u
meas tran cmp_second find v(cmp) at=9.9u
meas tran cmp_second_held find v(cmp) at=11.5u
meas tran cmp_third find v(cmp) at=15.9u
meas tran cmp_third_held find v(cmp) at=17.5u
meas tran decision_time trig v(strobe_mid) val=0 rise=3 targ v(cmp_mid) val=0 rise=2
meas tran idle_current avg i(vdd) from=17u to=18u
meas tran supply_charge integ i(vdd) from=0 to=18u
let high = $&half
let failures = 0
if cmp_first < high
  let failures = failures + 1
end
if cmp_first_held < high
  let failures = failures + 1
end
if cmp_cleared > high
  let failures = failures + 1
end
if cmp_second > high
  let failures = failures + 1
end
if cmp_second_held > high
  let failures = failures + 1
end
if cmp_third < high
  let failures = failures + 1
end
if cmp_third_held < high
  let failures = failures + 1
end
let decision_ns = decision_time * 1e9
let charge_fc = -supply_charge * 1e15
echo "decision_ns = $&decision_ns"
echo "supply_charge_fc = $&charge_fc"
let idle_pa = -idle_current * 1e12
echo "idle_current_pa = $&idle_pa"
echo "failures = $&failures"
.endc
.end
