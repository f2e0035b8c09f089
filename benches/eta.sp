slope factor of the ptat pair device

* SATURATED
* Gate at 0 V and drain at -0.2 V keep Vsd above 4 kT/q at both currents. Each
* well follows its source through a buffer, so the drain junction, which leaks
* nanoamperes at 125 C, draws on the buffer and not on the forced current.
VDRAIN drain 0 -0.2
ISAT_UNIT 0 sat_unit pwl(0 0 10u 200n)
xsat_unit drain 0 sat_unit well_unit sg13_lv_pmos w=36u l=4u as=12.24p ad=12.24p ps=72.68u pd=72.68u
EWELL_UNIT well_unit 0 sat_unit 0 1
ISAT_K 0 sat_k pwl(0 0 10u {200n / 8})
xsat_k drain 0 sat_k well_k sg13_lv_pmos w=36u l=4u as=12.24p ad=12.24p ps=72.68u pd=72.68u
EWELL_K well_k 0 sat_k 0 1

* DIODE CONNECTED AS IN THE CELL
IDIODE_UNIT 0 diode_unit pwl(0 0 10u 200n)
xdiode_unit 0 0 diode_unit diode_unit sg13_lv_pmos w=36u l=4u as=12.24p ad=12.24p ps=72.68u pd=72.68u
IDIODE_K 0 diode_k pwl(0 0 10u {200n / 8})
xdiode_k 0 0 diode_k diode_k sg13_lv_pmos w=36u l=4u as=12.24p ad=12.24p ps=72.68u pd=72.68u

BTEMP temperature 0 v=temper

.control
save sat_unit sat_k diode_unit diode_k temperature
tran 0.1u 200u

meas tran sat_unit_end find v(sat_unit) at=200u
meas tran sat_k_end find v(sat_k) at=200u
meas tran diode_unit_end find v(diode_unit) at=200u
meas tran diode_k_end find v(diode_k) at=200u
meas tran sat_unit_late find v(sat_unit) at=180u
meas tran sat_k_late find v(sat_k) at=180u
meas tran diode_unit_late find v(diode_unit) at=180u
meas tran diode_k_late find v(diode_k) at=180u
meas tran celsius find v(temperature) at=200u
let vt = 8.617333e-5 * (celsius + 273.15)

* FIGURES
* The four source voltages together must move less than 0.2 mV over the last 20 us.
let drift = abs(sat_unit_end - sat_unit_late) + abs(sat_k_end - sat_k_late)
let drift = drift + abs(diode_unit_end - diode_unit_late) + abs(diode_k_end - diode_k_late)
let eta_pmos = (sat_unit_end - sat_k_end) / (vt * ln(8))
let eta_local = @n.xsat_unit.nsg13_lv_pmos[ids] / (@n.xsat_unit.nsg13_lv_pmos[gm] * vt)
let eta_diode = (diode_unit_end - diode_k_end) / (vt * ln(8))
let cell_mv = 1000 * (diode_unit_end - diode_k_end)
let vsg_k_mv = 1000 * diode_k_end
let vt_mv = 1000 * vt
if drift lt 0.2m
  print eta_pmos eta_local eta_diode cell_mv vsg_k_mv vt_mv
end
.endc
.end
