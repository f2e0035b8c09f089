core current noise, ICHG into a held node
vsupply vdd 0 {vdd}
xcore vdd 0 ichg pb nb core
vcharge ichg held 0
vheld held 0 dc {vhold} ac 1

* ICHG SENSE
* The 0 V source leaves the operating point untouched, and the noiseless CCVS
* turns its current into a voltage, because .noise needs a voltage output.
* With vheld as the noise input, inoise over onoise is the output resistance.
* ngspice floors the noise gain (transresistance over output resistance) at
* 1e-10, so the transresistance is large.
hsense sense 0 vcharge {transresistance}

* The operating point can land in the bias's zero-current state, so PB and NB
* start from the settled values of the core deck's transient.
.nodeset v(pb)={pb_v} v(nb)={nb_v}
.csparam pb_v={pb_v}
.csparam nb_v={nb_v}

* KLU breaks .noise, so Sparse is asked for even where the corner's options name KLU.
.option sparse

.control
set wr_vecnames
set wr_singlescale
set filetype=binary

* OPERATING POINT
op
let ichg = i(vcharge)
let vr = v(xcore.vp) - v(xcore.ped)
let pb_shift = abs(v(pb) - pb_v)
let nb_shift = abs(v(nb) - nb_v)
if ichg > 10n and pb_shift < 20m and nb_shift < 20m
  let ichg_na = 1e9 * ichg
  let vr_mv = 1e3 * vr
  print ichg_na vr_mv

  * SPECTRUM
  * pts_per_summary = 1 keeps every generator's contribution in noise1.
  * tf is avoided because it crashes ngspice 45 when a .nodeset is given.
  noise v(sense) vheld dec 20 0.1 10meg 1
  setplot noise1
  wrdata noise.txt onoise_spectrum inoise_spectrum
  write contributions.raw
else
  echo "bias not up at the operating point: ICHG $&ichg A, PB off by $&pb_shift V, NB off by $&nb_shift V"
end
.endc
.end
