* gm/ID sweep of the core 1.8 V devices at tt, 27 C

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param lstd=0.15 llvt=0.35

* BIAS
vgs gs 0 0.6
vds ds 0 0.9
vdd dd 0 1.8
epg pg 0 dd gs 1
vpd pd 0 0.9

* DEVICES UNDER TEST
* Every device is 10 um wide, so ID/W is the drain current over 10.
xn  ds gs 0 0 sky130_fd_pr__nfet_01v8     w=10 l={lstd} as=2.9 ad=2.9 ps=20.58 pd=20.58
xnl ds gs 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l={llvt} as=2.9 ad=2.9 ps=20.58 pd=20.58
xp  pd pg dd dd sky130_fd_pr__pfet_01v8     w=10 l={lstd} as=2.9 ad=2.9 ps=20.58 pd=20.58
xpl pd pg dd dd sky130_fd_pr__pfet_01v8_lvt w=10 l={llvt} as=2.9 ad=2.9 ps=20.58 pd=20.58

.control
set num_threads=1
option numdgt=7

* LENGTH LOOP
* The lvt devices start at 0.35 um, their shortest allowed length.
let lstd_list = vector(4)
let llvt_list = vector(4)
compose lstd_list values 0.15 0.5 1 2
compose llvt_list values 0.35 0.5 1 2
let index = 0
while index < 4
  let lstd_now = lstd_list[index]
  let llvt_now = llvt_list[index]
  alterparam lstd = $&lstd_now
  alterparam llvt = $&llvt_now
  reset
  save @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[gm] @m.xn.msky130_fd_pr__nfet_01v8[gds] @m.xn.msky130_fd_pr__nfet_01v8[cgg]
  save @m.xnl.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnl.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xnl.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xnl.msky130_fd_pr__nfet_01v8_lvt[cgg]
  save @m.xp.msky130_fd_pr__pfet_01v8[id] @m.xp.msky130_fd_pr__pfet_01v8[gm] @m.xp.msky130_fd_pr__pfet_01v8[gds] @m.xp.msky130_fd_pr__pfet_01v8[cgg]
  save @m.xpl.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpl.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xpl.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xpl.msky130_fd_pr__pfet_01v8_lvt[cgg]
  dc vgs 0.1 1.2 0.005
  wrdata sweep$&index @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[gm] @m.xn.msky130_fd_pr__nfet_01v8[gds] @m.xn.msky130_fd_pr__nfet_01v8[cgg] @m.xnl.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnl.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xnl.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xnl.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xp.msky130_fd_pr__pfet_01v8[id] @m.xp.msky130_fd_pr__pfet_01v8[gm] @m.xp.msky130_fd_pr__pfet_01v8[gds] @m.xp.msky130_fd_pr__pfet_01v8[cgg] @m.xpl.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpl.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xpl.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xpl.msky130_fd_pr__pfet_01v8_lvt[cgg]
  let index = index + 1
end
quit
.endc

.end
