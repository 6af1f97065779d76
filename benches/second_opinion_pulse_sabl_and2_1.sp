second opinion on the least CLK high pulse of sabl_and2_1

.include ${header}
.include ${netlist}

* SUPPLIES
Vpwr VPWR 0 ${vdd}
Vpb VPB 0 ${vdd}
Vgnd VGND 0 0
Vnb VNB 0 0

* PULSE INSTANCE
* Every trial starts from the operating point with CLK low and the vector applied, which is the
* state after a long precharge, because each inner node then has a conducting path to OUT_T or OUT_F.
Xpulse a a_n b b_n clk x x_n VGND VNB VPB VPWR sabl_and2_1
Va a 0 DC 0
Va_n a_n 0 DC 0
Vb b 0 DC 0
Vb_n b_n 0 DC 0
Vclk clk 0 PULSE(0 ${vdd} ${delay}n ${ramp}n ${ramp}n 1n 1u)
Cx x 0 ${load_farad}
Cx_n x_n 0 ${load_farad}

.options reltol=1e-4

.control
* The bench fills this deck as a Python template, which turns each $$$$& below into $$&.

* VECTORS
compose a_levels values ${a_levels}
compose b_levels values ${b_levels}
compose x_rises values ${x_rises}

* SEARCH STATE
* Phase 0 bisects the width of each vector between the widest and the narrowest pulse, on a
* log scale, and phase 1 tries every vector once at the short width. Every vector that the loop
* carries is made here, before the first transient, so that it lives in the const plot and
* survives the destroy at the end of each trial.
let phase = 0
let vector = 0
let step = 0
let low = 0
let high = 0
let width = 0
let flat = 0
let stop = 0
let a_level = 0
let a_n_level = 0
let b_level = 0
let b_n_level = 0
let rising_peak = 0
let other_peak = 0
let works = 0
let done = 0

while phase lt 2

  * INPUTS
  let a_level = ${vdd} * a_levels[vector]
  let a_n_level = ${vdd} - a_level
  let b_level = ${vdd} * b_levels[vector]
  let b_n_level = ${vdd} - b_level
  alter @va[dc] = $$&a_level
  alter @va_n[dc] = $$&a_n_level
  alter @vb[dc] = $$&b_level
  alter @vb_n[dc] = $$&b_n_level

  * WIDTH
  if phase eq 1
    let width = ${short_width}
  else
    if step eq 0
      let width = ${widest}
    else
      if step eq 1
        let width = ${narrowest}
      else
        let width = sqrt(low * high)
      end
    end
  end

  * TRIAL
  let flat = width - ${edge_share}
  alter @vclk[pulse] = [ 0 ${vdd} ${delay}n ${ramp}n ${ramp}n $$&flat 1u ]
  let stop = ${delay}n + flat + 2 * ${ramp}n + ${settle}n
  tran ${step_max}n $$&stop 0 ${step_max}n
  meas tran x_peak MAX v(x) FROM=${delay}n TO=$$&stop
  meas tran x_n_peak MAX v(x_n) FROM=${delay}n TO=$$&stop
  echo pulse_trial $$&phase $$&vector $$&width $$&x_peak $$&x_n_peak
  let rising_peak = x_rises[vector] * x_peak + (1 - x_rises[vector]) * x_n_peak
  let other_peak = x_rises[vector] * x_n_peak + (1 - x_rises[vector]) * x_peak
  let works = (rising_peak ge ${high_level}) and (other_peak le ${low_level})

  * NEXT TRIAL
  * The widest pulse failing or the narrowest one working ends the vector's search, and the
  * bench reads either case from the printed trials.
  let done = 1
  if phase eq 0
    if step eq 0
      let high = width
      let done = 1 - works
    else
      if works
        let high = width
      else
        let low = width
      end
      if step eq 1
        let done = works
      else
        let done = (high le low * ${resolution}) or (step ge ${step_limit})
      end
    end
  end
  let step = step + 1
  if done
    let step = 0
    let vector = vector + 1
  end
  if vector ge ${vector_count}
    let vector = 0
    let phase = phase + 1
  end
  destroy all
end
echo pulse_done
.endc

.end
