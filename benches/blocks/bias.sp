* bias reference bench
.include cells/bias.spice
.param tramp=1u
.options gmin=1e-14 reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500

* supply, preset released 50 us after the ramp
VDD vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
VBLOCK vdd vddb 0
VPRESET preset 0 dc 0 pwl(0 0 {tramp} {vdd} {tramp+50u} {vdd} {tramp+50.02u} 0)
X1 vddb 0 preset pbias nbias bias

* unit mirror loads
VDN dn 0 dc 0.4
XLN dn nbias 0 0 sg13_lv_nmos w=0.5u l=8u ng=1
VDP vdd dp dc 0.4
XLP dp pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1

* gate-capacitance loads, about 20 pF and 5 pF
XCN1 0 nbias 0 0 sg13_lv_nmos w=10u l=20u ng=1
XCN2 0 nbias 0 0 sg13_lv_nmos w=10u l=20u ng=1
XCN3 0 nbias 0 0 sg13_lv_nmos w=10u l=20u ng=1
XCN4 0 nbias 0 0 sg13_lv_nmos w=10u l=20u ng=1
XCN5 0 nbias 0 0 sg13_lv_nmos w=10u l=20u ng=1
XCN6 0 nbias 0 0 sg13_lv_nmos w=10u l=20u ng=1
XCN7 0 nbias 0 0 sg13_lv_nmos w=10u l=20u ng=1
XCN8 0 nbias 0 0 sg13_lv_nmos w=10u l=20u ng=1
XCN9 0 nbias 0 0 sg13_lv_nmos w=10u l=20u ng=1
XCN10 0 nbias 0 0 sg13_lv_nmos w=10u l=20u ng=1
XCN11 0 nbias 0 0 sg13_lv_nmos w=10u l=20u ng=1
XCN12 0 nbias 0 0 sg13_lv_nmos w=10u l=20u ng=1
XCN13 0 nbias 0 0 sg13_lv_nmos w=10u l=20u ng=1
XCN14 0 nbias 0 0 sg13_lv_nmos w=10u l=20u ng=1
XCN15 0 nbias 0 0 sg13_lv_nmos w=10u l=20u ng=1
XCN16 0 nbias 0 0 sg13_lv_nmos w=10u l=20u ng=1
XCN17 0 nbias 0 0 sg13_lv_nmos w=10u l=20u ng=1
XCN18 0 nbias 0 0 sg13_lv_nmos w=10u l=20u ng=1
XCN19 0 nbias 0 0 sg13_lv_nmos w=10u l=20u ng=1
XCN20 0 nbias 0 0 sg13_lv_nmos w=10u l=20u ng=1
XCP1 vdd pbias vdd vdd sg13_lv_pmos w=10u l=25u ng=1
XCP2 vdd pbias vdd vdd sg13_lv_pmos w=10u l=25u ng=1
ICN 0 nbias dc 0 ac 0
ICP 0 pbias dc 0 ac 0

.control
set num_threads=1

* unit currents and supply at the corner temperature
op
let iu_n_na = -1e9*i(VDN)
let iu_p_na = -1e9*i(VDP)
let vsg_share = iu_n_na/iu_p_na - 1
let follower = @n.x1.xmps.nsg13_lv_pmos[ids]*1e9
* The kit's resistor and MOS models can leave Newton at a state that breaks KCL, with no
* error raised; an idle follower is its sign here.
if follower < 0.1
  echo "Error: false operating point, follower at $&follower nA"
  quit
end
let supply_na = 1e9*i(VBLOCK)
let nbias_mv = 1e3*v(nbias)
let pbias_mv = 1e3*v(pbias)
set nbias_dc = "$&v(nbias)"
set pbias_dc = "$&v(pbias)"
set vdd_dc = "$&v(vdd)"
echo "iu_n_na = $&iu_n_na"
echo "iu_p_na = $&iu_p_na"
echo "vsg_share = $&vsg_share"
echo "supply_na = $&supply_na"
echo "nbias_mv = $&nbias_mv"
echo "pbias_mv = $&pbias_mv"

* load capacitance
alter ICN acmag = 1
ac lin 1 10k 10k
let cload_n_pf = 1e12*imag(1/v(nbias))/(2*pi*1e4)
echo "cload_n_pf = $&cload_n_pf"
alter ICN acmag = 0
alter ICP acmag = 1
ac lin 1 10k 10k
let cload_p_pf = 1e12*imag(1/v(pbias))/(2*pi*1e4)
echo "cload_p_pf = $&cload_p_pf"

* boosted currents
alter VPRESET dc = $vdd_dc
op
let iu_n_boost_na = -1e9*i(VDN)
let supply_boost_na = 1e9*i(VBLOCK)
let nbias_boost_shift_mv = 1e3*(v(nbias) - $nbias_dc)
let pbias_boost_shift_mv = 1e3*(v(pbias) - $pbias_dc)
echo "iu_n_boost_na = $&iu_n_boost_na"
echo "supply_boost_na = $&supply_boost_na"
echo "nbias_boost_shift_mv = $&nbias_boost_shift_mv"
echo "pbias_boost_shift_mv = $&pbias_boost_shift_mv"
alter VPRESET dc = 0

* temperature sweep
dc temp 0 70 1
let iu_n_0c_na = -1e9*i(VDN)[0]
let iu_n_37c_na = -1e9*i(VDN)[37]
let iu_n_70c_na = -1e9*i(VDN)[70]
let iu_p_0c_na = -1e9*i(VDP)[0]
let iu_p_70c_na = -1e9*i(VDP)[70]
echo "iu_n_0c_na = $&iu_n_0c_na"
echo "iu_n_37c_na = $&iu_n_37c_na"
echo "iu_n_70c_na = $&iu_n_70c_na"
echo "iu_p_0c_na = $&iu_p_0c_na"
echo "iu_p_70c_na = $&iu_p_70c_na"

* start-up transient
options method=gear reltol=1e-4
save v(nbias) v(pbias) v(vdd) i(VBLOCK)
tran 0.2u 400u 0 0.5u
let en = abs(v(nbias)/$nbias_dc - 1)
let ep = abs((v(vdd) - v(pbias))/($vdd_dc - $pbias_dc) - 1)
let outn = time*(en gt 0.01)
let outp = time*(ep gt 0.01)
let settle_nbias_us = 1e6*vecmax(outn)
let settle_pbias_us = 1e6*vecmax(outp)
echo "settle_nbias_us = $&settle_nbias_us"
echo "settle_pbias_us = $&settle_pbias_us"
let fin = abs(v(nbias) - $nbias_dc) gt 0.35e-3
let outf = time*fin
let settle_nbias_fine_us = 1e6*vecmax(outf)
echo "settle_nbias_fine_us = $&settle_nbias_fine_us"
let nbias_end_err_mv = 1e3*(v(nbias)[length(time)-1] - $nbias_dc)
echo "nbias_end_err_mv = $&nbias_end_err_mv"
meas tran supply_end avg i(VBLOCK) from=350u to=400u
let supply_end_na = supply_end*1e9
echo "supply_end_na = $&supply_end_na"
.endc
.end
