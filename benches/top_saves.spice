* weirboost top-level saves for the stress and the power budget

* save the device nets and the input current
.include $ROOT/build/save/weirboost.spice
.save i(vteg)

* burst footer gate charge from VOUT, and the pump output through the last stage
.save @m.xdut.xctl.xm70.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xpump.xs3.xm3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xpump.xs3.xm4.msky130_fd_pr__pfet_01v8_lvt[id]

* VOUT current of each block, and the VH rail of ctl
.save i(v.xdut.vprobe_cmp) i(v.xdut.vprobe_ctl) i(v.xdut.vprobe_pgd) i(v.xdut.vprobe_vdiv)
.save i(v.xdut.vprobe_calsw) i(v.xdut.vprobe_nbias)
.save @m.xdut.xctl.xm26.msky130_fd_pr__nfet_01v8_lvt[id]
