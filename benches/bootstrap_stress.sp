bootstrap switch stress and on-resistance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/adc_bootstrap.spice

* SUPPLY AND COMMON MODE
vsupply avdd 0 {vdd}
vcm_source vcm_src 0 0.9
rcm vcm_src vcm 10
ccm vcm 0 100n

* CLOCKS
* ph is the delayed sampling phase, high while tracking
vph ph_src 0 pulse(0 {vdd} 10n 1n 1n 94n 200n)
rph ph_src ph 50
vphb phb_src 0 pulse({vdd} 0 10n 1n 1n 94n 200n)
rphb phb_src phb 50

* INPUT
* Full-scale levels alternate every period, and each bottom plate is preset to the
* opposite level before tracking, as after an amplify phase at REFN or REFP.
vin_source vin_src 0 pwl(0 1.2 160n 1.2 161n 0.6 360n 0.6 361n 1.2 560n 1.2 561n 0.6 760n 0.6 761n 1.2)
rin vin_src vin 50

* BOOTSTRAP AND SAMPLING CAPACITORS
xboot vin outs outf ph phb avdd 0 adc_bootstrap
xcs vcm outs sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcf vcm outf sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* REFERENCES
* 10 ohm sources with 100 nF beside each pin
vrefp_source refp_src 0 1.2
rrefp refp_src refp 10
crefp refp 0 100n
vrefn_source refn_src 0 0.6
rrefn refn_src refn 10
crefn refn 0 100n

* BOTTOM-PLATE PRESET
* Transmission gates as in the MDAC's DAC return each bottom plate to REFP or REFN
* in the hold phase, the opposite of the level that it samples next.
vup up_src 0 pulse(0 {vdd} 115n 1n 1n 86n 400n)
rup up_src up 50
vupb upb_src 0 pulse({vdd} 0 115n 1n 1n 86n 400n)
rupb upb_src upb 50
vdown down_src 0 pulse(0 {vdd} 315n 1n 1n 86n 400n)
rdown down_src down 50
vdownb downb_src 0 pulse({vdd} 0 315n 1n 1n 86n 400n)
rdownb downb_src downb 50
xpre_s_up_n outs up refp 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xpre_s_up_p outs upb refp avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
xpre_s_down_n outs down refn 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xpre_s_down_p outs downb refn avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
xpre_f_up_n outf up refp 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xpre_f_up_p outf upb refp avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
xpre_f_down_n outf down refn 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xpre_f_down_p outf downb refn avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
.ic v(outs)=0.6 v(outf)=0.6

* ON-RESISTANCE PROBE
* 100 uA is drawn through each switch late in every track phase
iprobe_s outs 0 pulse(0 100u 60n 1n 1n 20n 200n)
iprobe_f outf 0 pulse(0 100u 60n 1n 1n 20n 200n)

.control
set num_threads=1
save avdd outf outs ph phb vin xboot.bot xboot.dis_mid xboot.gate xboot.gp xboot.gp_up xboot.top
tran 10p 600n 0 20p

* ON-RESISTANCE
let drop_s = v(vin) - v(outs)
let drop_f = v(vin) - v(outf)
meas tran drop_s_high find drop_s at=80n
meas tran drop_f_high find drop_f at=80n
meas tran drop_s_low find drop_s at=280n
meas tran drop_f_low find drop_f at=280n
compose drops values $&drop_s_high $&drop_f_high $&drop_s_low $&drop_f_low
let ron_ohm = vecmax(drops) / 100u

* BOOST
let gate_drive = v(xboot.gate) - v(vin)
meas tran gate_track find gate_drive at=58n
let boost_ratio = gate_track / vecmax(v(avdd))

* TERMINAL VOLTAGES OF EVERY DEVICE
let vgs_xsw_s = vecmax(abs(v(xboot.gate) - v(outs)))
let vgd_xsw_s = vecmax(abs(v(xboot.gate) - v(vin)))
let vds_xsw_s = vecmax(abs(v(vin) - v(outs)))
let vgs_xsw_f = vecmax(abs(v(xboot.gate) - v(outf)))
let vgd_xsw_f = vecmax(abs(v(xboot.gate) - v(vin)))
let vds_xsw_f = vecmax(abs(v(vin) - v(outf)))
let vgs_xchg = vecmax(abs(v(xboot.gate) - v(xboot.top)))
let vgd_xchg = vecmax(abs(v(xboot.gate) - v(avdd)))
let vds_xchg = vecmax(abs(v(avdd) - v(xboot.top)))
let vgs_xbot = vecmax(abs(v(phb) - 0))
let vgd_xbot = vecmax(abs(v(phb) - v(xboot.bot)))
let vds_xbot = vecmax(abs(v(xboot.bot) - 0))
let vgs_xin = vecmax(abs(v(xboot.gate) - v(xboot.bot)))
let vgd_xin = vecmax(abs(v(xboot.gate) - v(vin)))
let vds_xin = vecmax(abs(v(vin) - v(xboot.bot)))
let vgs_xtop = vecmax(abs(v(xboot.gp) - v(xboot.top)))
let vgd_xtop = vecmax(abs(v(xboot.gp) - v(xboot.gate)))
let vds_xtop = vecmax(abs(v(xboot.gate) - v(xboot.top)))
let vgs_xgp_kick = vecmax(abs(v(ph) - v(xboot.bot)))
let vgd_xgp_kick = vecmax(abs(v(ph) - v(xboot.gp)))
let vds_xgp_kick = vecmax(abs(v(xboot.gp) - v(xboot.bot)))
let vgs_xgp_hold = vecmax(abs(v(xboot.gate) - v(xboot.bot)))
let vgd_xgp_hold = vecmax(abs(v(xboot.gate) - v(xboot.gp)))
let vds_xgp_hold = vecmax(abs(v(xboot.gp) - v(xboot.bot)))
let vgs_xgp_up = vecmax(abs(v(ph) - v(avdd)))
let vgd_xgp_up = vecmax(abs(v(ph) - v(xboot.gp_up)))
let vds_xgp_up = vecmax(abs(v(xboot.gp_up) - v(avdd)))
let vgs_xgp_series = vecmax(abs(0 - v(xboot.gp_up)))
let vgd_xgp_series = vecmax(abs(0 - v(xboot.gp)))
let vds_xgp_series = vecmax(abs(v(xboot.gp) - v(xboot.gp_up)))
let vgs_xdis_series = vecmax(abs(v(avdd) - v(xboot.dis_mid)))
let vgd_xdis_series = vecmax(abs(v(avdd) - v(xboot.gate)))
let vds_xdis_series = vecmax(abs(v(xboot.gate) - v(xboot.dis_mid)))
let vgs_xdis = vecmax(abs(v(phb) - v(xboot.bot)))
let vgd_xdis = vecmax(abs(v(phb) - v(xboot.dis_mid)))
let vds_xdis = vecmax(abs(v(xboot.dis_mid) - v(xboot.bot)))
compose all_vgs values $&vgs_xsw_s $&vgs_xsw_f $&vgs_xchg $&vgs_xbot $&vgs_xin $&vgs_xtop $&vgs_xgp_kick $&vgs_xgp_hold $&vgs_xgp_up $&vgs_xgp_series $&vgs_xdis_series $&vgs_xdis
compose all_vgd values $&vgd_xsw_s $&vgd_xsw_f $&vgd_xchg $&vgd_xbot $&vgd_xin $&vgd_xtop $&vgd_xgp_kick $&vgd_xgp_hold $&vgd_xgp_up $&vgd_xgp_series $&vgd_xdis_series $&vgd_xdis
compose all_vds values $&vds_xsw_s $&vds_xsw_f $&vds_xchg $&vds_xbot $&vds_xin $&vds_xtop $&vds_xgp_kick $&vds_xgp_hold $&vds_xgp_up $&vds_xgp_series $&vds_xdis_series $&vds_xdis
let max_vgs_v = vecmax(all_vgs)
let max_vgd_v = vecmax(all_vgd)
let max_vds_v = vecmax(all_vds)
echo "max_vgs_v = $&max_vgs_v"
echo "max_vgd_v = $&max_vgd_v"
echo "max_vds_v = $&max_vds_v"
echo "ron_ohm = $&ron_ohm"
echo "boost_ratio = $&boost_ratio"
.endc
.end
