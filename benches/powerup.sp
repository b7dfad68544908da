* power-up and calibration
.include cells/channel.spice
.include cells/cal_logic.spice
.include cells/line_drivers.spice
.include cells/postherm.spice
.include benches/sensing.spice
.include benches/host.spice
.param tramp=100u trelease={0.95*tramp+50u}
* At 1e-4 the transient stopped with a time step too small at tt, 0.85 V and 0 C.
.param tran_reltol=5e-5
.csparam vsupply={vdd}
.csparam tranrel={tran_reltol}

* The run has two stages. The first simulates power-up with the logic co-simulated. The
* second is parsed again without the logic, because a co-simulation cannot run twice, and
* solves the same channel at the final code. Mismatch draws follow the netlist's order, so
* the channel comes first and is the same instance in both stages.
.param stage=1 code=16

* channel, host loads and reference
Xanalog vdd 0 vref preset cal eq strobe t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half cmp outp outn vsense postherm_analog
Xload 0 outp outn done host_load
Xhost vref 0 host_reference

.if (stage == 1)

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

* run mode at the final code, through the same line drivers
VSUP vdd 0 {vdd}
Xlines vdd 0 0 preset cal eq strobe t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half done run_lines code={code}

* The divider node floats on gate leakage alone; start Newton near its balance point.
.nodeset v(xanalog.xcore.vg)={vdd-0.32}

.endif

.include benches/solver.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ramp, calibration and run to 3 ms
option method=gear reltol=$&tranrel
* The supply starts at 0 V, so every node starts at 0 V (uic). An operating point there has
* nothing to solve, and at ss_cold in some mismatch samples its near-empty matrix was singular.
tran 1u 3m uic
wrdata powerup.dat v(outp) v(outn) v(done) i(vsup)

* final code, counted from the thermometer lines
let last = length(time) - 1
let code = 0
foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let code = code + (v(t$line)[last] gt vsupply / 2)
end
echo "code = $&code"

* same channel at the final code: operating point and slope
alterparam stage = 2
alterparam code = $&code
reset
* The transient runs on the sparse solver and the operating points on KLU, which
* solve at every corner and crossing. A reset drops options set here, so KLU is set after each.
option klu
dc temp 0 70 1
wrdata reference.dat v(outp) v(outn) v(vref)
.endc
.end
