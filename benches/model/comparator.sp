* comparator threshold for the model fit
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vcm=0.1875

* inputs about the output common mode, split by a differential level
VDD vdd 0 {vdd}
VCM cm 0 {vcm}
VDIF dif 0 dc 0
EINP inps cm dif 0 0.5
EINN inns cm dif 0 -0.5
RINP inps inp 100k
RINN inns inn 100k
CINP inp 0 50f
CINN inn 0 50f

* EQ clears the latch before one strobe, with 20 ns edges through a source resistance
VEQ eqs 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)
VSTR strs 0 pwl(0 0 2u 0 2.02u {vdd} 4u {vdd} 4.02u 0)
REQ eqs eq 1k
RSTR strs strobe 1k
XCMP vdd 0 inp inn strobe eq cmp comparator
CLOAD cmp 0 5f

.control
set num_threads=1
option method=gear reltol=1e-4

* bisection on the differential input, from 2 mV either side
* Vectors do not outlive a run, so the bounds are carried in variables. Each step prints its
* input and decision, and the threshold is taken from these lines.
set low = -2e-3
set high = 2e-3
foreach start $low $high
  alter VDIF dc = $start
  tran 5n 5u
  meas tran decided find v(cmp) at=3.9u
  let level = decided/v(vdd)[0]
  echo "bisection $start $&level"
end
repeat 18
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter VDIF dc = $middle
  tran 5n 5u
  meas tran decided find v(cmp) at=3.9u
  let level = decided/v(vdd)[0]
  echo "bisection $middle $&level"
  if level > 0.5
    set high = "$middle"
  else
    set low = "$middle"
  end
end

* decision times with 1 mV and 10 mV above the threshold, on the bisection's own time step
* Close to the threshold the simulated latch decides erratically: at tt and 0.85 V it decided
* low 0.1 mV above the threshold that the bisection had found.
let overdrive = ($low + $high)/2 + 1e-3
set overdrive = "$&overdrive"
alter VDIF dc = $overdrive
tran 5n 5u
let half = v(vdd)[0]/2
meas tran decision_time trig v(strobe) val=$&half td=1.5u rise=1 targ v(cmp) val=$&half td=1.5u rise=1
echo "decision_time_s = $&decision_time"
let overdrive = ($low + $high)/2 + 10e-3
set overdrive = "$&overdrive"
alter VDIF dc = $overdrive
tran 5n 5u
let half = v(vdd)[0]/2
meas tran decision_time_fast trig v(strobe) val=$&half td=1.5u rise=1 targ v(cmp) val=$&half td=1.5u rise=1
echo "decision_time_fast_s = $&decision_time_fast"
.endc
.end
