* reference arrival at power-up
.include cells/channel.spice
.include cells/cal_logic.spice
.include cells/line_drivers.spice
.include cells/postherm.spice
.include benches/sensing.spice
.include benches/host.spice
.param tramp=100u trelease={0.95*tramp+50u} tstop=1.3m
.param tran_reltol=1e-4
.csparam vsupply={vdd}
.csparam tranrel={tran_reltol}
.csparam tstop={tstop}
.csparam verror={vref_error}

* The host's VREF ramps from 0 V in vref_rise and reaches its final value plus vref_error
* vref_delay after RST_N rises (negative: before). It steps to its final value over 1 us
* right after calibration ends. The defaults have VREF present from the start.
.param vref_delay=-1 vref_rise=10u vref_error=0
.param vref_arrive={trelease+vref_delay}

* Calibration ends on the 18th rising clock edge after RST_N rises. The step follows CAL in
* time rather than through a switch on CAL: with two ideal switches selecting the host source
* on CAL, the transient slowed to over 20 minutes at ss_cold and ff_hot.
.param cal_end={7u+(ceil((trelease-7u)/30.52u)+17)*30.52u}
.param vref_held={vref_final+vref_error}

* The run has two stages, as in the power-up bench. The first simulates power-up with the
* logic co-simulated. The second is parsed again without the logic and solves the same channel
* at fixed codes with VREF present: the sensing output (hold=0), and the run-mode residual with
* VSENSE forced to VREF (hold=1). The ideal code, the one with the smallest residual, is the
* one that calibration finds with VREF present from the start, and the sensing output at that
* code is the operating point that DONE is judged against.
.param stage=1 code=16 hold=0 vref_hold=0

* channel and host loads
Xanalog vdd 0 vref preset cal eq strobe t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half cmp outp outn vsense postherm_analog
Xload 0 outp outn done host_load

* test offset
* A positive idiff flows half into S1P and half out of S1N and raises the ideal code by about
* one for each nanoampere, so that a run can put the code's top bit either way.
.param idiff=0
IDIFP 0 xanalog.xchannel.s1p {idiff/2}
IDIFN xanalog.xchannel.s1n 0 {idiff/2}

* host reference, behind the source impedance of host_reference
XRHOST source vref 0 rhigh w=0.5e-6 l=2e-6 ; about 5 kOhm

.if (stage == 1)

.if (vref_arrive > cal_end)
VHOST source 0 pwl(0 0 {vref_arrive-vref_rise} 0 {vref_arrive} {vref_final})
.elseif (vref_arrive > vref_rise)
VHOST source 0 pwl(0 0 {vref_arrive-vref_rise} 0 {vref_arrive} {vref_held}
+ {cal_end+1u} {vref_held} {cal_end+2u} {vref_final})
.else
VHOST source 0 pwl(0 {vref_held} {cal_end+1u} {vref_held} {cal_end+2u} {vref_final})
.endif

* supply ramp, host reset and clock
VSUP vdd 0 pwl(0 0 {tramp} {vdd})
VRST rst_src 0 pwl(0 0 {trelease} 0 {trelease+20n} {vdd})
RRST rst_src rst_n 10k
VCLK clk_src 0 pulse(0 {vdd} 7u 20n 20n 15.24u 30.52u)
RCLK clk_src clk 10k

* logic
Xlogic vdd 0 clk rst_n cmp preset cal eq strobe t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half done cal_logic

.else

* run mode at a fixed code, through the same line drivers, with VREF vref_hold off
VHOST source 0 {vref_final+vref_hold}
VSUP vdd 0 {vdd}
Xlines vdd 0 0 preset cal eq strobe t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half done run_lines code={code}

.if (hold == 1)
* Force VSENSE to VREF, so that the outputs carry the amplifier's run-mode residual alone.
EHOLD vsense 0 vref 0 1
.endif

* The divider node floats on gate leakage alone; start Newton near its balance point.
.nodeset v(xanalog.xcore.vg)={0.5*vdd}

.endif

.include benches/solver.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ramp, calibration and run
option method=gear reltol=$&tranrel
* The supply starts at 0 V, so every node starts at 0 V (uic), as in the power-up bench.
tran 1u $&tstop uic
wrdata arrival.dat v(outp) v(outn) v(done) v(vref) v(cal)

* final code, counted from the thermometer lines
let last = length(time) - 1
let code = 0
foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let code = code + (v(t$line)[last] gt vsupply / 2)
end
echo "code = $&code"
set found = "$&code"

* sensing output at the final code
* KLU solves the operating points; a reset drops it, so it is set after each.
alterparam stage = 2
alterparam vref_delay = -1
alterparam code = $found
reset
option klu
dc temp 0 70 1
wrdata found.dat v(outp) v(outn) v(vref)

* residuals at mid-scale and the code below
alterparam hold = 1
alterparam code = 16
reset
option klu
op
let residual = v(outp) - v(outn)
let code = 16
set residual_mid = "$&residual"
wrdata held_mid.dat v(outp) v(outn) v(vref) code
alterparam code = 15
reset
option klu
op
let residual = v(outp) - v(outn)
let code = 15
set residual_below_mid = "$&residual"
wrdata held_below_mid.dat v(outp) v(outn) v(vref) code

* ideal code from the residual's step, then its neighbours
let step = ($residual_mid) - ($residual_below_mid)
let ideal = floor(16 - ($residual_mid) / step + 0.5)
if ideal < 0
  let ideal = 0
end
if ideal > 31
  let ideal = 31
end
set ideal = "$&ideal"
alterparam code = $ideal
reset
option klu
op
let code = $ideal
wrdata held_ideal.dat v(outp) v(outn) v(vref) code
let below = $ideal - 1
let above = $ideal + 1
set below = "$&below"
set above = "$&above"
if $below >= 0
  alterparam code = $below
  reset
  option klu
  op
  let code = $below
  wrdata held_below.dat v(outp) v(outn) v(vref) code
end
if $above <= 31
  alterparam code = $above
  reset
  option klu
  op
  let code = $above
  wrdata held_above.dat v(outp) v(outn) v(vref) code
end

* residual at the ideal code with VREF held off by vref_error
alterparam code = $ideal
alterparam vref_hold = $&verror
reset
option klu
op
let code = $ideal
wrdata held_error.dat v(outp) v(outn) v(vref) code

* sensing output at the ideal code
alterparam hold = 0
alterparam vref_hold = 0
alterparam code = $ideal
reset
option klu
dc temp 0 70 1
wrdata ideal.dat v(outp) v(outn) v(vref)
.endc
.end
