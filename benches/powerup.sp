* power-up and calibration
.include cells/channel.spice
.include cells/cal_logic.spice
.include cells/line_drivers.spice
.include cells/postherm.spice
.include benches/sensing.spice
.include benches/host.spice
.include build/flow/postherm_cal_cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tramp=100u trelease={0.95*tramp+50u}
* At 1e-4 the transient stopped with a time step too small at tt, 0.85 V and 0 C.
.param tran_reltol=5e-5
.csparam vsupply={vdd}
.csparam tranrel={tran_reltol}

* The run has three stages. The first simulates power-up with the logic co-simulated. The
* second is parsed again without the logic, because a co-simulation cannot run twice, and
* solves the same channel at the final code. Mismatch draws follow the netlist's order, so
* the channel comes first and is the same instance in both stages. The third simulates the
* routed logic alone in standard cells, for its supply current in reset.
.param stage=1 code=16
.param tclk=1u tstart=5u reset_cycles=2
.csparam logic_stop={tstart+reset_cycles*tclk+tclk}

.if (stage < 3)

* channel, host loads and reference
Xanalog vdd 0 vref preset cal eq strobe t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half cmp outp outn vsense postherm_analog
Xload 0 outp outn done host_load
Xhost vref 0 host_reference

.endif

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

.elseif (stage == 2)

* run mode at the final code, through the same line drivers
VSUP vdd 0 {vdd}
Xlines vdd 0 0 preset cal eq strobe t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half done run_lines code={code}

* The divider node floats on gate leakage alone; start Newton near its balance point.
.nodeset v(xanalog.xcore.vg)={vdd-0.32}

.else

* The logic is static CMOS, so its charge per clock cycle does not depend on the clock rate.
* Its leakage is read with the clock stopped, then a 1 MHz clock runs a few cycles in reset.
VSUP vdd 0 {vdd}
VLINES vlines 0 {vdd}
VCLK clk_src 0 pulse(0 {vdd} {tstart} 20n 20n {tclk/2-20n} {tclk} {reset_cycles})
RCLK clk_src clk 10k
CCLK clk 0 50f
VRST rst_n 0 0
VCMP cmp 0 0

* routed logic, loaded by the channel's line drivers
Xgates vdd 0 clk rst_n cmp preset cal eq strobe t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half done postherm_cal_cells
Xlines vlines 0 preset cal eq strobe t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half done
+ line_preset line_cal line_eq line_strobe line0 line1 line2 line3 line4 line5 line6 line7 line8
+ line9 line10 line11 line12 line13 line14 line15 line16 line17 line18 line19 line20 line21 line22
+ line23 line24 line25 line26 line27 line28 line29 line30 line_half line_done line_drivers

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

* routed logic in reset
alterparam stage = 3
reset
* Set a charge tolerance of 0.1 fC and trtol 1, because with the defaults the transient stops
* with 'timestep too small' at a clock edge. An absolute tolerance of 1 fA keeps the sum of
* about 3,000 transistors' leakage to the operating point's. The step is held to 20 ns, because
* with 250 ns one mismatch sample at tt still stopped at the second clock edge.
option method=gear reltol=1e-3 chgtol=1e-16 trtol=1 abstol=1e-15 klu
tran 10n $&logic_stop 0 20n
wrdata logic.dat i(vsup) v(clk) v(rst_n) v(done)
.endc
.end
