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
foreach volts 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30
  alter vcm dc = $volts
  ac dec 5 1 1e9
  let gain = vdb(out)
  let g0 = gain[0]
  if g0 < worst
    let worst = g0
  end
  destroy all
end
echo "ota_gain_min_db = $&worst"
.endc
.end
