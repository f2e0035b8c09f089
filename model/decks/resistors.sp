converter resistors at their working voltages

vtop top 0 {vr}
xr top 0 0 rppd w={r_w} l={r_l} b={r_b}
vpedestal pedestal 0 {vped}
xped pedestal 0 0 rppd w={ped_w} l={ped_l} b={ped_b}

.control
op
let r_mohm = -1e-6 * v(top) / i(vtop)
let ped_mohm = -1e-6 * v(pedestal) / i(vpedestal)
print r_mohm ped_mohm
.endc
.end
