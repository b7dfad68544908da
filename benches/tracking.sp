* ADC tracking
.include cells/channel.spice
.include cells/line_drivers.spice
.include cells/postherm.spice
.include benches/sensing.spice
.include benches/host.spice

* Switch timing: the sampling switch closes at tclose and stays closed for the track window,
* then the run goes on 1 ms past the switch opening, where the next sample would start. The
* 200 us window is the longest tracking time to 0.01 C over the corners, the ends and the start
* charges below (147 us, ss at 0.75 V and 0 C with start=1), rounded up.
.param tclose=20u track=200u

* Charge left on the sampling capacitors: both empty (start=0), or one at VDD and the other at
* VSS (start=1 charges the OUTP side, start=-1 the OUTN side). A capacitor pair left at opposite
* rails, as after a full-scale sample of another channel, kicks the differential output hardest.
.param start=0
.param vstartp={vdd*(start > 0)} vstartn={vdd*(start < 0)}
.param topen={tclose+track} tstop={tclose+track+1.02m}
.csparam tstop={tstop}

* supply, reference and channel at mid-scale code
VSUP vdd 0 {vdd}
Xhost vref 0 host_reference
Xanalog vdd 0 vref preset cal eq strobe t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half cmp outp outn vsense postherm_analog
Xlines vdd 0 0 preset cal eq strobe t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half done run_lines code=16

* The channel's own 2 pF on each output stays. It stands for the ADC input's pin, routing and
* input stage, which a real front end presents at every moment, and it is the load that the
* stability rows hold with. The sampling capacitor below switches in on top of it.
Xload 0 outp outn done host_load

* ADC sampling switches and capacitors, host side
RADCP outp inputp 1k
RADCN outn inputn 1k
SADCP inputp samplep track 0 adc_switch
SADCN inputn samplen track 0 adc_switch
CSAMPLEP samplep 0 2p
CSAMPLEN samplen 0 2p

* capacitors preset before the switch closes
SPRESETP samplep startp empty 0 adc_switch
SPRESETN samplen startn empty 0 adc_switch
VSTARTP startp 0 {vstartp}
VSTARTN startn 0 {vstartn}

* switch controls
VTRACK track 0 pwl(0 0 {tclose} 0 {tclose+1n} 1 {topen} 1 {topen+1n} 0)
VEMPTY empty 0 pwl(0 1 {tclose-10n} 1 {tclose-9n} 0)
.model adc_switch sw vt=0.5 ron=1 roff=1e13

.include benches/solver.spice
.option pivrel=1e-2
* The divider node floats on gate leakage alone; start Newton near its balance point.
.nodeset v(xanalog.xcore.vg)={0.5*vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* slope for the conversion to C, on KLU
option klu
dc temp 0 70 1
wrdata slope.dat v(outp) v(outn) v(vref)

* sample and recovery, on the sparse solver again after the reset
reset
option method=gear reltol=1e-4
tran 10n $&tstop 0 0.25u
wrdata tracking.dat v(outp) v(outn) v(samplep) v(samplen) v(track)
.endc
.end
