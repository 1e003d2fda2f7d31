* Band held across the temperature range, with the regulator and bias

* supplies and reference
vsup vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 10k

* bias and regulator, ss code 7 for the full 1.5 V
xbias vref vrefb vdd vdd ibias_ldo vlow vmid vhigh vdd 0 bias
xldo vrefb vdd vdd vdd vreg ibias_ldo vdd 0 ldo
cw_vreg vreg 0 50f
cw_vrefb vrefb 0 20f
cw_ibias ibias_ldo 0 20f

* control voltage and band bits
vctl vctrl 0 0.8
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0

* ring, buffer and its loads (divider input 5 fF, mux input 5 fF, wire 20 fF)
xvco vctrl band0 band1 band2 ring vreg 0 vco
xbuf ring clk vdd 0 ringbuf
cw_ring ring 0 10f
cw_mmd clk 0 5f
cw_mux clk 0 5f
cw_clk clk 0 20f

* kick the ring off its metastable point
.ic v(xvco.r1)=0 v(xvco.r2)=1.5

.save v(clk)
.csparam vsupply = {vdd}

.control
set num_threads=1
let vhalf = vsupply / 2
let fails = 0
let held_lo = 10
let held_hi = -10
let held_count = 0

* band scan at vmid, time step and stop time per band
compose scan_step values 40p 35p 32p 27p 24p 21p 18p 16p
compose scan_stop values 45n 40n 35n 30n 25n 22n 20n 18n
compose targets values 491.52 451.584
compose choose_temp values 125 (-40)
compose hold_temp values (-40) 125

let direction = 0
foreach from 125c m40c
  let t_choose = choose_temp[direction]
  let t_hold = hold_temp[direction]
  set temp = $&t_choose

  * each band at 0.8 V
  let f_mid = vector(8) * 0
  alter vctl dc = 0.8
  foreach band 0 1 2 3 4 5 6 7
    let level0 = ($band % 2) * vsupply
    let level1 = (floor($band / 2) % 2) * vsupply
    let level2 = floor($band / 4) * vsupply
    alter vband0 dc = $&level0
    alter vband1 dc = $&level1
    alter vband2 dc = $&level2
    let step = scan_step[$band]
    let stop = scan_stop[$band]
    tran $&step $&stop 0 $&step

    * Measures print to /dev/null, because signoff judges every name = value line.
    let t1 = 0
    let t2 = 0
    meas tran t1 when v(clk)=$&vhalf rise=3 > /dev/null
    meas tran t2 when v(clk)=$&vhalf rise=7 > /dev/null
    set run = $curplot
    setplot const
    let t1 = {$run}.t1
    let t2 = {$run}.t2
    destroy $run
    if t2 > t1 and t1 > 0
      let f_mid[$band] = 4e-6 / (t2 - t1)
    else
      echo "measure failed: band $band at 0.8 V, $&t_choose C"
      let fails = fails + 1
    end
  end

  let clock_index = 0
  foreach clock 491 451
    let target = targets[clock_index]

    * The two bands around the target at vmid are the only ones that can hold it nearer vmid.
    let below = -1
    let band_now = 0
    dowhile band_now < 8
      if f_mid[band_now] > 0 and f_mid[band_now] <= target
        let below = band_now
      end
      let band_now = band_now + 1
    end
    let chosen = -1
    let chosen_v = 0

    * stages 1 and 2 solve on the two bands at the choice temperature, stage 3 on the chosen one when held
    foreach stage 1 2 3
      let active = 1
      if $stage < 3
        let band_now = below + $stage - 1
        if band_now < 0 or band_now > 7 or fails > 0
          let active = 0
        else
          let v = 0.8
          let f = f_mid[band_now]
          let known = 1
          let v_min = 0.35
          let v_max = 1.25
        end
      else
        if chosen < 0
          let active = 0
        else
          set temp = $&t_hold
          let band_now = chosen
          let v = chosen_v
          let known = 0

          * Search past the 0.35 to 1.25 V window, so that a held case outside it reads as a figure.
          let v_min = 0.2
          let v_max = 1.6
        end
      end

      let solved = 0
      let searching = active
      if active > 0
        let level0 = (band_now % 2) * vsupply
        let level1 = (floor(band_now / 2) % 2) * vsupply
        let level2 = floor(band_now / 4) * vsupply
        alter vband0 dc = $&level0
        alter vband1 dc = $&level1
        alter vband2 dc = $&level2
        let have_low = 0
        let have_high = 0
        let have_previous = 0
        let tries = 0
      end

      * Secant on the last two points, kept inside the bracket once there is one.
      dowhile searching > 0
        if known = 0
          alter vctl dc = $&v
          let step = 1e-6 / (80 * target)
          let stop = 3e-9 + 8e-6 / (0.6 * target)
          tran $&step $&stop 0 $&step
          let t1 = 0
          let t2 = 0
          meas tran t1 when v(clk)=$&vhalf rise=3 > /dev/null
          meas tran t2 when v(clk)=$&vhalf rise=7 > /dev/null
          set run = $curplot
          setplot const
          let t1 = {$run}.t1
          let t2 = {$run}.t2
          destroy $run
          let tries = tries + 1
          if t2 > t1 and t1 > 0
            let f = 4e-6 / (t2 - t1)
          else
            echo "measure failed: band $&band_now at $&v V"
            let fails = fails + 1
            let searching = 0
          end
        end
        let known = 0

        if searching > 0
          if f < target
            let v_low = v
            let have_low = 1
          else
            let v_high = v
            let have_high = 1
          end
          if have_previous > 0
            let v_next = v + (target - f) * (v - v_previous) / (f - f_previous)
          else
            let v_next = v + (target - f) / (0.6 * f)
          end
          if have_low > 0 and have_high > 0
            if (v_next - v_low) * (v_next - v_high) >= 0
              let v_next = (v_low + v_high) / 2
            end
          end
          if v_next < v_min
            let v_next = v_min
          end
          if v_next > v_max
            let v_next = v_max
          end

          if abs(f - target) < 0.2
            let solved = 1
            let v_found = v
            let searching = 0
          else
            if (v >= v_max and f < target) or (v <= v_min and f > target)
              let searching = 0
            else
              if abs(v_next - v) < 1e-3
                let solved = 1
                let v_found = v_next
                let searching = 0
              end
            end
          end
          if searching > 0 and tries >= 8
            echo "no convergence: band $&band_now near $&v V"
            let fails = fails + 1
            let searching = 0
          end
          let v_previous = v
          let f_previous = f
          let have_previous = 1
          let v = v_next
        end
      end

      * the nearer to vmid of the bands that hold the target
      if $stage < 3 and active > 0 and solved > 0
        if chosen < 0 or abs(v_found - 0.8) < abs(chosen_v - 0.8)
          let chosen = band_now
          let chosen_v = v_found
        end
      end
      if $stage = 3 and active > 0
        if solved > 0
          echo "hold_{$clock}_from_{$from}_vctrl_held_v = $&v_found"
          let held_count = held_count + 1
          if v_found < held_lo
            let held_lo = v_found
          end
          if v_found > held_hi
            let held_hi = v_found
          end
        else
          echo "hold: $clock MHz on band $&chosen is out of reach between $&v_min and $&v_max V at $&t_hold C"
        end
        set temp = $&t_choose
      end
    end

    if chosen < 0
      echo "hold: no band holds $clock MHz between 0.35 and 1.25 V at $&t_choose C"
    else
      echo "hold_{$clock}_from_{$from}_band = $&chosen"
      echo "hold_{$clock}_from_{$from}_vctrl_chosen_v = $&chosen_v"
    end
    let clock_index = clock_index + 1
  end
  let direction = direction + 1
end

* summary, withheld unless all four cases were solved
echo "measure failures: $&fails"
if fails = 0 and held_count = 4
  echo "hold_vctrl_min_v = $&held_lo"
  echo "hold_vctrl_max_v = $&held_hi"
end
.endc

.end
