ptat stack voltage and headroom

* SUPPLY
VSUP vsource 0 pwl(0 0 10u {vdd})
RSUP vsource vdd 10

xbias vdd 0 pb nb bias
xstack vdd 0 ped vp pb nb ptat_stack
.include netlist/ptat_stack.spice

* CONVERTER
* The converter's own R and pedestal resistor set PED, which follows ICHG and so
* rises with temperature; ICHG goes to a source at mid-ramp.
xconverter vdd 0 vp ped pb nb ichg vtoi
VICHG ichg 0 0.3

* PROBES
xprobep probe_p pb vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VPROBEP probe_p 0 0.6
BTEMP temperature 0 v=temper

.control
save vp ped xconverter.top i(vprobep) temperature
tran 0.1u 200u

meas tran vp_end find v(vp) at=200u
meas tran vp_late find v(vp) at=180u
meas tran ped_end find v(ped) at=200u
meas tran top_end find v(xconverter.top) at=200u
meas tran ibias find i(vprobep) at=200u
meas tran celsius find v(temperature) at=200u
let vt = 8.617333e-5 * (celsius + 273.15)

* SATURATION MARGIN
* Series channels are judged by their drain-end section, since the lower
* sections work in their linear region by design.
let margin = 1
foreach cell 1 2 3 4
  foreach dev xmt1 xmt2 xmt3 xmt4 xmt5 xmt6 xmt7 xma xmb1 xmb2 xmb3 xmb4 xmb5 xmb6 xmb7 xmb8 xms1a xms2a
    let vds = abs(@n.xstack.x{$cell}.{$dev}.nsg13_lv_pmos[vds])
    let vov = abs(@n.xstack.x{$cell}.{$dev}.nsg13_lv_pmos[vgs]) - abs(@n.xstack.x{$cell}.{$dev}.nsg13_lv_pmos[vth])
    let m = vds - (vov * (vov gt 0) + 4 * vt)
    if m lt margin
      let margin = m
      set worst = x{$cell}.{$dev}
    end
  end
  foreach dev xmna1 xmnb1 xmk1a xmk2a
    let vds = abs(@n.xstack.x{$cell}.{$dev}.nsg13_lv_nmos[vds])
    let vov = abs(@n.xstack.x{$cell}.{$dev}.nsg13_lv_nmos[vgs]) - abs(@n.xstack.x{$cell}.{$dev}.nsg13_lv_nmos[vth])
    let m = vds - (vov * (vov gt 0) + 4 * vt)
    if m lt margin
      let margin = m
      set worst = x{$cell}.{$dev}
    end
  end
end

* CONVERTER HEADROOM
* The pedestal and the stack sit under the OTA and the pass device, so their
* margins are printed beside the stack's, judged the same way.
let least = 1
foreach dev xota.xtail
  let vds = abs(@n.xconverter.{$dev}.nsg13_lv_pmos[vds])
  let vov = abs(@n.xconverter.{$dev}.nsg13_lv_pmos[vgs]) - abs(@n.xconverter.{$dev}.nsg13_lv_pmos[vth])
  let least = min(least, vds - (vov * (vov gt 0) + 4 * vt))
end
let ota_tail_margin_mv = 1000 * least

let least = 1
foreach dev xota.xinp1 xota.xinn1
  let vds = abs(@n.xconverter.{$dev}.nsg13_lv_pmos[vds])
  let vov = abs(@n.xconverter.{$dev}.nsg13_lv_pmos[vgs]) - abs(@n.xconverter.{$dev}.nsg13_lv_pmos[vth])
  let least = min(least, vds - (vov * (vov gt 0) + 4 * vt))
end
let ota_pair_margin_mv = 1000 * least

let least = 1
foreach dev xota.xcasa xota.xcasb xota.xload1 xota.xloadout1
  let vds = abs(@n.xconverter.{$dev}.nsg13_lv_nmos[vds])
  let vov = abs(@n.xconverter.{$dev}.nsg13_lv_nmos[vgs]) - abs(@n.xconverter.{$dev}.nsg13_lv_nmos[vth])
  let least = min(least, vds - (vov * (vov gt 0) + 4 * vt))
end
let ota_mirror_margin_mv = 1000 * least

let least = 1
foreach dev xoutput.xpass
  let vds = abs(@n.xconverter.{$dev}.nsg13_lv_nmos[vds])
  let vov = abs(@n.xconverter.{$dev}.nsg13_lv_nmos[vgs]) - abs(@n.xconverter.{$dev}.nsg13_lv_nmos[vth])
  let least = min(least, vds - (vov * (vov gt 0) + 4 * vt))
end
let pass_margin_mv = 1000 * least

let least = 1
foreach dev xoutput.xcopyin1 xoutput.xcopyout1
  let vds = abs(@n.xconverter.{$dev}.nsg13_lv_pmos[vds])
  let vov = abs(@n.xconverter.{$dev}.nsg13_lv_pmos[vgs]) - abs(@n.xconverter.{$dev}.nsg13_lv_pmos[vth])
  let least = min(least, vds - (vov * (vov gt 0) + 4 * vt))
end
let copy_margin_mv = 1000 * least


* FIGURES
* Nothing is printed unless the bias runs at half its nominal current or more
* and VP has moved less than 0.1 mV over the last 20 us.
let vptat_mv = 1000 * (vp_end - ped_end)
let sat_margin_mv = 1000 * margin
let ibias_na = 1e9 * ibias
let static_error_pct = 100 * (vp_end - top_end) / vp_end
if ibias gt 25n
  if abs(vp_end - vp_late) lt 0.1m
    print vptat_mv sat_margin_mv ibias_na
    print ota_tail_margin_mv ota_pair_margin_mv ota_mirror_margin_mv pass_margin_mv copy_margin_mv static_error_pct
    echo tightest device: $worst
  end
end
.endc
.end
