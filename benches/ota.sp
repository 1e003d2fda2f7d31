* Pump amplifier open-loop gain over its common-mode range

vsup vdd 0 {vdd}
ibias ibias 0 10u
vcm cm 0 0.8
vin inp cm dc 0 ac 1
* DC feedback through a 1 GH choke holds the output at 0.45 V, open above a millihertz
efb fb 0 vol='v(out) + v(cm) - 0.45'
lfb fb inn 1g
cfb inn cm 1
* the replica node's compensation and a switch gate as load
cload out 0 1.5p

xota inp inn out ibias vdd 0 cp_ota

.control
set num_threads=1
let worst = 1000
* Saturation margin, |vds| - |vdsat|, of every bias, cascode, folding and output device; the input pairs and their
* tails leave saturation at the ends of the common mode by design, as one pair takes over from the other. A device
* whose values can't be read is an ngspice error, which voids the run; m is set to -1 V first so that no earlier
* device's margin could stand in for it.
let sat = 1000
foreach volts 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30
  alter vcm dc = $volts
  op
  foreach dev xmnb xmnnc xmnpc xmnc1 xmnc2 xmns1 xmns2 xmno
    let m = -1
    let m = abs(@m.xota.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
    let sat = min(sat, m)
  end
  foreach dev xmpb xmpn xmpnc xmps1 xmps2 xmpo
    let m = -1
    let m = abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
    let sat = min(sat, m)
  end
  foreach dev xmppc xmpc1 xmpc2
    let m = -1
    let m = abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let sat = min(sat, m)
  end
  ac dec 5 1 1e9
  let gain = vdb(out)
  let g0 = gain[0]
  if g0 < worst
    let worst = g0
  end
  destroy all
end
echo "ota_gain_min_db = $&worst"
let sat_mv = sat * 1000
echo "ota_sat_margin_min_mv = $&sat_mv"
.endc
.end
