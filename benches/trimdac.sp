* caltide trim dac over all 128 codes inside the bias core: fed by the generator, loaded by rbias, loop closed

vddh vddh 0 {vdd}
vbandgap bandgap 0 {vbg}
rbandgap bandgap vbg 10k
xldo vddh vbg vdd12 vdd12 0 caltide_ldo

xgen vdd12 0 icomp vbp ref ref caltide_tcgen
vcomp icomp_dac icomp 0
vsupply vdd12 dacsupply 0
xdac dacsupply 0 icomp_dac iref trim0 trim1 trim2 trim3 trim4 trim5 trim6 caltide_trimdac
vout iref vbn 0
xbias vdd12 0 vbn vbp sink sink caltide_rbias

* wire loads of the top level, and the ring's gates on its bias lines
xwire_icomp icomp 0 cparasitic c=10f
xwire_vbn vbn 0 cparasitic c=25f
xwire_vbp vbp 0 cparasitic c=30f
cring_vbn vbn 0 1.5p
cring_vbp vbp 0 150f

* the sweep source counts the codes and every bit switches at once; bits ramped over a count gave steps
* that agreed within 0.001% at six times the cpu time. The sweep runs codes 1, 0, 1, 2 ... 127 and drops its
* first point, because an operating point found from scratch at ff and 27 C sat 0.12% off the swept curve.
* At slow_cold Newton fails at carries, and at 20 of them (codes 0 to 18 and 64 to 82 at -40 C) ngspice falls
* back to its transient operating point, the end of a 10 us transient rather than a DC solution: up to 0.06%
* off the curve (steps that alternate, dnl 0.14 for 0.07) at some 15 s of cpu each. Counted down from 0, the
* sweep ramps a carry's bits (and code 1 to 0) over 10 steps and jumps bit 0 alone: no swept code falls back
* to a transient, and slow_cold takes about 100 s of cpu for 760. At tt the half-on switches of a ramp send it to gmin stepping at six times the cpu of the jumps, so
* only a cold corner ramps
.func bitof(n, d) {floor(n / d) - 2 * floor(n / (2 * d))}
.func rbit(m, d) {bitof(floor(m), d) + (m - floor(m)) * (bitof(floor(m) + 1, d) - bitof(floor(m), d))}
.func pairof(n) {floor((n - 10) / 11)}
.func stepof(n) {n - 10 - 11 * pairof(n)}
.func rampof(n) {n < 10 ? 1 - n / 10 : 2 * pairof(n) + min(stepof(n), 1) + max(stepof(n) - 1, 0) / 10}
.func codeof(n) {n > -0.5 ? abs(floor(n + 0.5) - 1) : rampof(floor(0.5 - n))}
vcount count 0 0
bcode0 code0 0 v = 1.2 * rbit(codeof(v(count)), 1)
bcode1 code1 0 v = 1.2 * rbit(codeof(v(count)), 2)
bcode2 code2 0 v = 1.2 * rbit(codeof(v(count)), 4)
bcode3 code3 0 v = 1.2 * rbit(codeof(v(count)), 8)
bcode4 code4 0 v = 1.2 * rbit(codeof(v(count)), 16)
bcode5 code5 0 v = 1.2 * rbit(codeof(v(count)), 32)
bcode6 code6 0 v = 1.2 * rbit(codeof(v(count)), 64)
rcode0 code0 trim0 1k
rcode1 code1 trim1 1k
rcode2 code2 trim2 1k
rcode3 code3 trim3 1k
rcode4 code4 trim4 1k
rcode5 code5 trim5 1k
rcode6 code6 trim6 1k

* the corner's temperature, read back so that it is not swept twice
btemp celsius 0 v = temper

* the operating point of the bias core with the extracted generator can fail to converge from zero; the rail is known
.nodeset v(vdd12)=1.2

.control
set num_threads=1
save i(vout) i(vcomp) i(vsupply) v(vdd12) v(vbp) v(icomp) v(vbn) v(celsius)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(xdac.gate0) v(xdac.gate1) v(xdac.gate2) v(xdac.gate3) v(xdac.gate4) v(xdac.gate5) v(xdac.gate6)
set figures = ( step_max_pct step_min_pct dnl_max_lsb inl_max_lsb monotonic ratio_code0 ratio_code127 gain_code64
+ step_msb_pct fstep_max_pct fstep_min_pct fstep_msb_pct fratio_code0 fratio_code127 icomp_msb_pct switch_drop_mv
+ drain_offset_min_mv drain_offset_max_mv own_current_ua start_offset_pct mstep_max_pct mstep_min_pct )

* the corner's own temperature, both ends of the range and the trim temperature; a pass at the corner's
* own temperature is not run again but takes the first pass's figures. A cold corner ramps its carries at -40
* and 27 C (slow_cold's 27 C pass fell back to transients too); every other pass jumps, exactly as before
set corner = 27
if $?temp
  set corner = $temp
end
foreach pass 1 2 3 4
  set suffix = ""
  set celsius = $corner
  if $pass = 2
    set suffix = "_cold"
    set celsius = -40
  end
  if $pass = 3
    set suffix = "_hot"
    set celsius = 125
  end
  if $pass = 4
    set suffix = "_27c"
    set celsius = 27
  end
  let repeated = 0
  if $pass > 1
    let repeated = abs({$first_plot}.corner_celsius - $celsius) lt 0.01
  end

  if repeated
    foreach figure $figures
      let {$figure}{$suffix} = {$first_plot}.{$figure}
    end
  else
    if $pass > 1
      option temp=$celsius
    end
    let ramped = ($corner lt 0) and ($celsius le 27)
    let points = 129
    if ramped
      let points = 705
      dc vcount 0 -704 -1
    else
      dc vcount 0 128 1
    end
    if $pass = 1
      set first_plot = $curplot
      let corner_celsius = v(celsius)[0]
    end

    * a sweep cut short, or one that fell into the zero-current state, must fail rather than read as a flat dac
    if length(i(vout)) ne points
      echo "error: the sweep ended before code 127"
      quit 1
    end

    * a gate line of a bit that is off sits at vdd12 and is left out; trim6's line is on while the bit is low
    let drop = abs(v(xdac.gate0) - v(icomp)) * v(code0) / 1.2
    let drop = drop + (abs(v(xdac.gate1) - v(icomp)) * v(code1) / 1.2 - drop) * (abs(v(xdac.gate1) - v(icomp)) * v(code1) / 1.2 gt drop)
    let drop = drop + (abs(v(xdac.gate2) - v(icomp)) * v(code2) / 1.2 - drop) * (abs(v(xdac.gate2) - v(icomp)) * v(code2) / 1.2 gt drop)
    let drop = drop + (abs(v(xdac.gate3) - v(icomp)) * v(code3) / 1.2 - drop) * (abs(v(xdac.gate3) - v(icomp)) * v(code3) / 1.2 gt drop)
    let drop = drop + (abs(v(xdac.gate4) - v(icomp)) * v(code4) / 1.2 - drop) * (abs(v(xdac.gate4) - v(icomp)) * v(code4) / 1.2 gt drop)
    let drop = drop + (abs(v(xdac.gate5) - v(icomp)) * v(code5) / 1.2 - drop) * (abs(v(xdac.gate5) - v(icomp)) * v(code5) / 1.2 gt drop)
    let drop = drop + (abs(v(xdac.gate6) - v(icomp)) * (1.2 - v(code6)) / 1.2 - drop) * (abs(v(xdac.gate6) - v(icomp)) * (1.2 - v(code6)) / 1.2 gt drop)
    let sweep_swing = v(vdd12) - v(vbp)
    let sweep_offset = v(icomp) - v(vbn)
    let sweep_own = i(vsupply) - i(vcomp) - i(vout)

    * the scratch point and then the codes as their bits read, so that a ramp's steps are left out and a code
    * missed or met twice fails; a ramped sweep meets code 2q at point 10 + 11q and code 2q + 1 one point on
    let all_iref = vector(129)
    let all_comp = vector(129)
    let all_swing = vector(129)
    let all_offset = vector(129)
    let all_own = vector(129)
    let line_drop = vector(129)
    let met = vector(129) * 0
    let point = 0
    while point le 128
      let at = point
      if ramped and (point gt 0)
        let at = 10 + 11 * floor((point - 1) / 2) + (point - 1) - 2 * floor((point - 1) / 2)
      end
      let slot = 0
      if point gt 0
        let slot = 1 + (v(code0)[at] gt 0.6) + 2 * (v(code1)[at] gt 0.6) + 4 * (v(code2)[at] gt 0.6) + 8 * (v(code3)[at] gt 0.6)
        let slot = slot + 16 * (v(code4)[at] gt 0.6) + 32 * (v(code5)[at] gt 0.6) + 64 * (v(code6)[at] gt 0.6)
      end
      let all_iref[slot] = i(vout)[at]
      let all_comp[slot] = i(vcomp)[at]
      let all_swing[slot] = sweep_swing[at]
      let all_offset[slot] = sweep_offset[at]
      let all_own[slot] = sweep_own[at]
      let line_drop[slot] = drop[at]
      let met[slot] = met[slot] + 1
      let point = point + 1
    end
    if (minimum(met) ne 1) or (maximum(met) ne 1)
      echo "error: the sweep did not meet every code once"
      quit 1
    end
    let iref = all_iref[1,128]
    let comp = all_comp[1,128]
    let swing = all_swing[1,128]
    let offset = all_offset[1,128]
    let own = all_own[1,128]
    if minimum(iref) le 1u
      echo "error: no working point at some code (i_ref at or below 1 uA)"
      quit 1
    end

    * code 1 from scratch against code 1 on the swept curve
    let start_offset_pct = 100 * (all_iref[0] / all_iref[2] - 1)

    * trim6 scales the input diode, so each half of the codes has its own lsb; the step between
    * codes 63 and 64 counts in the steps and in monotonicity, not in dnl or inl
    let step = 100 * (iref[1,127] - iref[0,126]) / iref[0,126]
    let lsb_low = (iref[63] - iref[0]) / 63
    let lsb_high = (iref[127] - iref[64]) / 63
    let dnl_low = maximum(abs((iref[1,63] - iref[0,62]) / lsb_low - 1))
    let dnl_high = maximum(abs((iref[65,127] - iref[64,126]) / lsb_high - 1))
    let inl_low = maximum(abs((iref[0,63] - iref[0]) / lsb_low - vector(64)))
    let inl_high = maximum(abs((iref[64,127] - iref[64]) / lsb_high - vector(64)))

    * the dac's own ratio, I_REF / I_COMP, at the node voltages of the bias core
    let ratio = iref / comp
    let mstep = 100 * (ratio[1,127] - ratio[0,126]) / ratio[0,126]

    * f follows I_TAIL / V_SW at a fixed ring law
    let rate = iref / swing
    let fstep = 100 * (rate[1,127] - rate[0,126]) / rate[0,126]

    let step_max_pct = maximum(step)
    let step_min_pct = minimum(step)
    let dnl_max_lsb = dnl_low + (dnl_high - dnl_low) * (dnl_high gt dnl_low)
    let inl_max_lsb = inl_low + (inl_high - inl_low) * (inl_high gt inl_low)
    let monotonic = minimum(step) gt 0
    let ratio_code0 = iref[0] / iref[64]
    let ratio_code127 = iref[127] / iref[64]
    let gain_code64 = iref[64] / comp[64]
    let step_msb_pct = 100 * (iref[64] / iref[63] - 1)
    let mstep_max_pct = maximum(mstep)
    let mstep_min_pct = minimum(mstep)
    let fstep_max_pct = maximum(fstep)
    let fstep_min_pct = minimum(fstep)
    let fstep_msb_pct = 100 * (rate[64] / rate[63] - 1)
    let fratio_code0 = rate[0] / rate[64]
    let fratio_code127 = rate[127] / rate[64]
    let icomp_msb_pct = 100 * (comp[64] / comp[63] - 1)
    let switch_drop_mv = 1000 * maximum(line_drop[1,128])
    let drain_offset_min_mv = 1000 * minimum(offset)
    let drain_offset_max_mv = 1000 * maximum(offset)
    let own_current_ua = 1e6 * maximum(own)
    foreach figure $figures
      let {$figure}{$suffix} = {$figure}
    end
  end

  foreach figure $figures
    print {$figure}{$suffix}
  end
end
.endc

.end
