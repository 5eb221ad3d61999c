* weirboost top-level saves for the stress and the power budget

* save the device nets and the input current
.include $ROOT/build/save/weirboost.spice
.save i(vteg)

* burst footer gate charge from VOUT, and the pump output through the last stage
.save @m.xdut.xctl.xm70.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xpump.xs3.xm3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xpump.xs3.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
