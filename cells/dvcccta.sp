* DVCCCTA integrator cell

.subckt dvcccta Y1 Y2 X Z O REF IB ID VDD VSS
Xcore Y1 Y2 X Z O REF IB ID VDD VSS xf xf dvcccta_core
.ends dvcccta
