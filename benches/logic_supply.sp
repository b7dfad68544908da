* calibration logic supply current, routed gate netlist
.include build/flow/postherm_cal_cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tclk=30.517578u trelease=100u cload=10f
.csparam vsupply={vdd}
.csparam period={tclk}
.csparam release={trelease}

* Set a charge tolerance of 0.1 fC. Under the default one, a transient of the kit's cells stops
* with 'timestep too small' at some clock edge, at a node that changes from run to run.
.options method=gear reltol=1e-4 chgtol=1e-16

* feed the logic from its own supply
VLOGIC vlogic 0 {vdd}

* 32.768 kHz clock through 10 kOhm, rising edges at tclk/2 + k*tclk
VCLK clk_src 0 pulse(0 {vdd} {tclk/2} 20n 20n {tclk/2-20n} {tclk})
RCLK clk_src clk 10k

* Reset is released in the low half of the clock, 8.5 us after a falling edge, as the SDC
* asks of the host.
VRST rst_n 0 pwl(0 0 {trelease} 0 {trelease+20n} {vdd})

* CMP changes 100 ns after a falling edge and holds for three clock periods, so the captures
* alternate.
VCMP cmp 0 pulse(0 {vdd} {tclk+100n} 20n 20n {3*tclk-20n} {6*tclk})

XLOGIC vlogic 0 clk rst_n cmp preset cal eq_line strobe
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half done postherm_cal_cells

* load each output
CPRESET preset 0 {cload}
CCAL cal 0 {cload}
CEQ eq_line 0 {cload}
CSTROBE strobe 0 {cload}
CHALF half 0 {cload}
CDONE done 0 {cload}
CT0 t0 0 {cload}
CT1 t1 0 {cload}
CT2 t2 0 {cload}
CT3 t3 0 {cload}
CT4 t4 0 {cload}
CT5 t5 0 {cload}
CT6 t6 0 {cload}
CT7 t7 0 {cload}
CT8 t8 0 {cload}
CT9 t9 0 {cload}
CT10 t10 0 {cload}
CT11 t11 0 {cload}
CT12 t12 0 {cload}
CT13 t13 0 {cload}
CT14 t14 0 {cload}
CT15 t15 0 {cload}
CT16 t16 0 {cload}
CT17 t17 0 {cload}
CT18 t18 0 {cload}
CT19 t19 0 {cload}
CT20 t20 0 {cload}
CT21 t21 0 {cload}
CT22 t22 0 {cload}
CT23 t23 0 {cload}
CT24 t24 0 {cload}
CT25 t25 0 {cload}
CT26 t26 0 {cload}
CT27 t27 0 {cload}
CT28 t28 0 {cload}
CT29 t29 0 {cload}
CT30 t30 0 {cload}

.control
set num_threads=1
save v(clk) v(done) i(vlogic)
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
save v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30)

* run through reset, the search and four idle periods after DONE
let tstop = 1.12e-3
tran 1u $&tstop

* find the first clock edge at the logic's pin, and DONE
let half = vsupply / 2
let t_first = -1
let t_done = -1
meas tran t_first when v(clk)=$&half rise=1 from=$&release
meas tran t_done when v(done)=$&half rise=1
if t_first < 0 or t_done < t_first
  echo "Error: DONE never rose after the reset release"
  quit
end

* count whole clock periods for each window
let reset_start = period / 2
let reset_end = reset_start + 2 * period
let cycles = floor((t_done - t_first) / period)
let run_end = t_first + cycles * period
let idle_start = t_first + (cycles + 1) * period
let idle_end = idle_start + 4 * period
if idle_end > tstop
  echo "Error: the idle window ends after the run, DONE rose at $&t_done s"
  quit
end

* average the supply current over each window
let i_reset = 1
let i_run = 1
let i_idle = 1
meas tran i_reset avg i(vlogic) from=$&reset_start to=$&reset_end
meas tran i_run avg i(vlogic) from=$&t_first to=$&run_end
meas tran i_idle avg i(vlogic) from=$&idle_start to=$&idle_end
if i_reset > 0 or i_run > 0 or i_idle > 0
  echo "Error: a supply current measure failed"
  quit
end

let logic_reset_na = -1e9 * i_reset
let logic_run_na = -1e9 * i_run
let logic_idle_na = -1e9 * i_idle
let done_ms = 1e3 * t_done
let search_cycles = cycles

* count the final code from the thermometer lines
let last = length(time) - 1
let code = 0
foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let code = code + (v(t$line)[last] gt half)
end
echo "logic_reset_na = $&logic_reset_na"
echo "logic_run_na = $&logic_run_na"
echo "logic_idle_na = $&logic_idle_na"
echo "done_ms = $&done_ms"
echo "search_cycles = $&search_cycles"
echo "code = $&code"
.endc
.end
