* pump: three doubler stages

.subckt pump VIN VOUT SP SN VSS
xs1 VIN v1 SP SN VSS dbl
xs2 v1 v2 SP SN VSS dbl
xs3 v2 VOUT SP SN VSS dbl3
.ends pump
