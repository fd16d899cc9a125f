* matched resistive pi pad
.subckt pad a b loss_db=6 z0=50
.param ratio={pow(10, loss_db/20)}
r_shunt_a a 0 {z0*(ratio+1)/(ratio-1)}
r_series a b {z0*(ratio*ratio-1)/(2*ratio)}
r_shunt_b b 0 {z0*(ratio+1)/(ratio-1)}
.ends pad
