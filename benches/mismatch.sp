Fratick core with mismatch, charging current at -30, 27 and 125 C
.include netlist/ptat_stack.spice
.include netlist/core.spice

* SUPPLY
vsupply supply_source 0 pwl(0 0 10u {vdd})
rsupply supply_source vdd 10

* capacitor held mid-ramp
xdut vdd 0 ichg pb nb core
vcharge ichg 0 0.3

.control
save i(vcharge)
foreach celsius -30 27 125
  option temp=$celsius
* ICHG averaged over 130 to 150 us is within 6 ppm of its value at 300 us at typ and
* -30 C, the slowest of the three, so 200 us is enough for the drift check below.
  tran 50n 200u 0 200n
  meas tran early avg i(vcharge) from=140u to=160u
  meas tran late avg i(vcharge) from=180u to=200u
  let current = late * 1e9
  let drift = abs(late / early - 1)

  * no figure from a run still moving or with the bias down
  if drift > 1e-4
    echo "mismatch: current still moving at $celsius C"
  else
    if current < 50
      echo "mismatch: charging current under half its nominal at $celsius C"
    else
      if $celsius < 0
        echo "ichg_m30_na = $&current"
      else
        echo "ichg_p{$celsius}_na = $&current"
      end
    end
  end
  destroy
end
.endc
.end
