operating points of the matched devices in the stack and converter, after a supply ramp
.include netlist/bias.spice
.include netlist/ptat_cell.spice
.include netlist/ptat_stack.spice
.include netlist/vtoi.spice

* SUPPLY
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10

xbias vdd 0 pb nb bias
xstack vdd 0 ped vp pb nb ptat_stack
xconverter vdd 0 vp ped pb nb ichg vtoi
vcharge ichg 0 {vhold}

* BIAS PROBE
xprobep pdrain pb vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vpdrain pdrain 0 0.6

.control
save v(vp) v(ped) i(vcharge) i(vpdrain)
tran 0.1u 200u

meas tran vp_late find v(vp) at=180u
meas tran ichg_late find i(vcharge) at=180u
let last = length(time) - 1
let vstack = v(vp)[last] - v(ped)[last]
let ichg = i(vcharge)[last]
let ibias = i(vpdrain)[last]
let vp_drift = abs(v(vp)[last] - vp_late)
let ichg_drift = abs(ichg - ichg_late)

* The final point of the transient is the operating point. A DC solution can
* land in the bias's zero-current state, so nothing is printed unless the bias
* runs at half its nominal current and VP and ICHG have settled.
if ibias > 25n and ichg > 50n and vp_drift < 0.1m and ichg_drift < 2e-4 * ichg
  print vstack ichg ibias

  * STACK PAIRS AND MIRRORS
  foreach cell 1 2 3 4
    * pair devices
    foreach dev xma xmb1 xmb2 xmb3 xmb4 xmb5 xmb6 xmb7 xmb8
      let x{$cell}_{$dev}_gm = @n.xstack.x{$cell}.{$dev}.nsg13_lv_pmos[gm]
      let x{$cell}_{$dev}_ids = @n.xstack.x{$cell}.{$dev}.nsg13_lv_pmos[ids]
      print x{$cell}_{$dev}_gm x{$cell}_{$dev}_ids
    end
    * mirror devices
    foreach dev xmna1 xmna2 xmna3 xmna4 xmnb1 xmnb2 xmnb3 xmnb4
      let x{$cell}_{$dev}_gm = @n.xstack.x{$cell}.{$dev}.nsg13_lv_nmos[gm]
      let x{$cell}_{$dev}_gds = @n.xstack.x{$cell}.{$dev}.nsg13_lv_nmos[gds]
      let x{$cell}_{$dev}_gmb = @n.xstack.x{$cell}.{$dev}.nsg13_lv_nmos[gmb]
      let x{$cell}_{$dev}_ids = @n.xstack.x{$cell}.{$dev}.nsg13_lv_nmos[ids]
      print x{$cell}_{$dev}_gm x{$cell}_{$dev}_gds x{$cell}_{$dev}_gmb x{$cell}_{$dev}_ids
    end
    * shift devices
    foreach dev xms1a xms1b xms2a xms2b
      let x{$cell}_{$dev}_gm = @n.xstack.x{$cell}.{$dev}.nsg13_lv_pmos[gm]
      let x{$cell}_{$dev}_gds = @n.xstack.x{$cell}.{$dev}.nsg13_lv_pmos[gds]
      let x{$cell}_{$dev}_gmb = @n.xstack.x{$cell}.{$dev}.nsg13_lv_pmos[gmb]
      let x{$cell}_{$dev}_ids = @n.xstack.x{$cell}.{$dev}.nsg13_lv_pmos[ids]
      print x{$cell}_{$dev}_gm x{$cell}_{$dev}_gds x{$cell}_{$dev}_gmb x{$cell}_{$dev}_ids
    end
    * sink devices
    foreach dev xmk1a xmk1b xmk2a xmk2b
      let x{$cell}_{$dev}_gm = @n.xstack.x{$cell}.{$dev}.nsg13_lv_nmos[gm]
      let x{$cell}_{$dev}_gds = @n.xstack.x{$cell}.{$dev}.nsg13_lv_nmos[gds]
      let x{$cell}_{$dev}_gmb = @n.xstack.x{$cell}.{$dev}.nsg13_lv_nmos[gmb]
      let x{$cell}_{$dev}_ids = @n.xstack.x{$cell}.{$dev}.nsg13_lv_nmos[ids]
      print x{$cell}_{$dev}_gm x{$cell}_{$dev}_gds x{$cell}_{$dev}_gmb x{$cell}_{$dev}_ids
    end
  end

  * OTA PAIR AND LOAD MIRROR
  * input devices
  foreach dev xinp1 xinp2 xinn1 xinn2
    let {$dev}_gm = @n.xconverter.xota.{$dev}.nsg13_lv_pmos[gm]
    let {$dev}_ids = @n.xconverter.xota.{$dev}.nsg13_lv_pmos[ids]
    print {$dev}_gm {$dev}_ids
  end
  * load devices
  foreach dev xload1 xload2 xload3 xload4 xload5 xload6 xload7 xload8 xload9 xload10 xloadout1 xloadout2 xloadout3 xloadout4 xloadout5 xloadout6 xloadout7 xloadout8 xloadout9 xloadout10
    let {$dev}_gm = @n.xconverter.xota.{$dev}.nsg13_lv_nmos[gm]
    let {$dev}_gds = @n.xconverter.xota.{$dev}.nsg13_lv_nmos[gds]
    let {$dev}_gmb = @n.xconverter.xota.{$dev}.nsg13_lv_nmos[gmb]
    let {$dev}_ids = @n.xconverter.xota.{$dev}.nsg13_lv_nmos[ids]
    print {$dev}_gm {$dev}_gds {$dev}_gmb {$dev}_ids
  end

  * COPY
  * copy devices
  foreach dev xcopyin1 xcopyin2 xcopyin3 xcopyin4 xcopyout1 xcopyout2 xcopyout3 xcopyout4
    let {$dev}_gm = @n.xconverter.xoutput.{$dev}.nsg13_lv_pmos[gm]
    let {$dev}_gds = @n.xconverter.xoutput.{$dev}.nsg13_lv_pmos[gds]
    let {$dev}_gmb = @n.xconverter.xoutput.{$dev}.nsg13_lv_pmos[gmb]
    let {$dev}_ids = @n.xconverter.xoutput.{$dev}.nsg13_lv_pmos[ids]
    print {$dev}_gm {$dev}_gds {$dev}_gmb {$dev}_ids
  end
else
  echo "sensitivity: bias low or not settled: ibias $&ibias, vp drift $&vp_drift, ichg $&ichg, ichg drift $&ichg_drift"
end
.endc
.end
