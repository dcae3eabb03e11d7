* caltide trim dac block check over all 128 codes, fixed i_comp of 35 uA, i_ref into a copy of the rbias tail diode

vddh vddh 0 {vdd}
vbandgap bandgap 0 {vbg}
rbandgap bandgap vbg 10k
xldo vddh vbg vdd12 vdd12 0 caltide_ldo

vsupply vdd12 dacsupply 0
icomp icomp 0 35u
xdac dacsupply 0 icomp iref trim0 trim1 trim2 trim3 trim4 trim5 trim6 caltide_trimdac
vout iref vbn 0
xtail vbn vbn 0 0 sg13_lv_nmos w=24u l=3u ng=4 m=1

* the sweep source counts the codes, and each bit source ramps from one code's bit to the next
* one's over a whole count; a bit that drops at once made the ldo's operating point fall back
* to gmin stepping at every such code at slow_cold
vcount count 0 0
bcode0 code0 0 v = 1.2 * ((1 - (v(count) - floor(v(count)))) * (floor((floor(v(count))) / 1) - 2 * floor((floor(v(count))) / 2)) + (v(count) - floor(v(count))) * (floor((floor(v(count)) + 1) / 1) - 2 * floor((floor(v(count)) + 1) / 2)))
bcode1 code1 0 v = 1.2 * ((1 - (v(count) - floor(v(count)))) * (floor((floor(v(count))) / 2) - 2 * floor((floor(v(count))) / 4)) + (v(count) - floor(v(count))) * (floor((floor(v(count)) + 1) / 2) - 2 * floor((floor(v(count)) + 1) / 4)))
bcode2 code2 0 v = 1.2 * ((1 - (v(count) - floor(v(count)))) * (floor((floor(v(count))) / 4) - 2 * floor((floor(v(count))) / 8)) + (v(count) - floor(v(count))) * (floor((floor(v(count)) + 1) / 4) - 2 * floor((floor(v(count)) + 1) / 8)))
bcode3 code3 0 v = 1.2 * ((1 - (v(count) - floor(v(count)))) * (floor((floor(v(count))) / 8) - 2 * floor((floor(v(count))) / 16)) + (v(count) - floor(v(count))) * (floor((floor(v(count)) + 1) / 8) - 2 * floor((floor(v(count)) + 1) / 16)))
bcode4 code4 0 v = 1.2 * ((1 - (v(count) - floor(v(count)))) * (floor((floor(v(count))) / 16) - 2 * floor((floor(v(count))) / 32)) + (v(count) - floor(v(count))) * (floor((floor(v(count)) + 1) / 16) - 2 * floor((floor(v(count)) + 1) / 32)))
bcode5 code5 0 v = 1.2 * ((1 - (v(count) - floor(v(count)))) * (floor((floor(v(count))) / 32) - 2 * floor((floor(v(count))) / 64)) + (v(count) - floor(v(count))) * (floor((floor(v(count)) + 1) / 32) - 2 * floor((floor(v(count)) + 1) / 64)))
bcode6 code6 0 v = 1.2 * ((1 - (v(count) - floor(v(count)))) * (floor((floor(v(count))) / 64) - 2 * floor((floor(v(count))) / 128)) + (v(count) - floor(v(count))) * (floor((floor(v(count)) + 1) / 64) - 2 * floor((floor(v(count)) + 1) / 128)))
rcode0 code0 trim0 1k
rcode1 code1 trim1 1k
rcode2 code2 trim2 1k
rcode3 code3 trim3 1k
rcode4 code4 trim4 1k
rcode5 code5 trim5 1k
rcode6 code6 trim6 1k

.control
set num_threads=1
save i(vout) i(vsupply) v(icomp) v(vbn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(xdac.gate0) v(xdac.gate1) v(xdac.gate2) v(xdac.gate3) v(xdac.gate4) v(xdac.gate5) v(xdac.gate6)

* the corner's own temperature, then both ends of the range
foreach pass 1 2 3
  set suffix = ""
  if $pass = 2
    option temp=-40
    set suffix = "_cold"
  end
  if $pass = 3
    option temp=125
    set suffix = "_hot"
  end
  dc vcount 0 127 0.25

  * a gate line of a bit that is off sits at vdd12 and is left out; trim6's line is on while the bit is low
  let line_drop = abs(v(xdac.gate0) - v(icomp)) * v(code0) / 1.2
  let line_drop = line_drop + (abs(v(xdac.gate1) - v(icomp)) * v(code1) / 1.2 - line_drop) * (abs(v(xdac.gate1) - v(icomp)) * v(code1) / 1.2 gt line_drop)
  let line_drop = line_drop + (abs(v(xdac.gate2) - v(icomp)) * v(code2) / 1.2 - line_drop) * (abs(v(xdac.gate2) - v(icomp)) * v(code2) / 1.2 gt line_drop)
  let line_drop = line_drop + (abs(v(xdac.gate3) - v(icomp)) * v(code3) / 1.2 - line_drop) * (abs(v(xdac.gate3) - v(icomp)) * v(code3) / 1.2 gt line_drop)
  let line_drop = line_drop + (abs(v(xdac.gate4) - v(icomp)) * v(code4) / 1.2 - line_drop) * (abs(v(xdac.gate4) - v(icomp)) * v(code4) / 1.2 gt line_drop)
  let line_drop = line_drop + (abs(v(xdac.gate5) - v(icomp)) * v(code5) / 1.2 - line_drop) * (abs(v(xdac.gate5) - v(icomp)) * v(code5) / 1.2 gt line_drop)
  let line_drop = line_drop + (abs(v(xdac.gate6) - v(icomp)) * (1.2 - v(code6)) / 1.2 - line_drop) * (abs(v(xdac.gate6) - v(icomp)) * (1.2 - v(code6)) / 1.2 gt line_drop)
  let all_iref = i(vout)
  let all_offset = v(icomp) - v(vbn)
  let all_own = i(vsupply) - 35u - i(vout)

  * whole codes only
  let iref = vector(128)
  let offset = vector(128)
  let own = vector(128)
  let drop = vector(128)
  let code = 0
  while code < 128
    let point = 4 * code
    let iref[code] = all_iref[point]
    let offset[code] = all_offset[point]
    let own[code] = all_own[point]
    let drop[code] = line_drop[point]
    let code = code + 1
  end

  * trim6 scales the input diode, so each half of the codes has its own lsb; the step between
  * codes 63 and 64 counts in the largest step and in monotonicity, not in dnl or inl
  let lower = iref[0,126]
  let upper = iref[1,127]
  let step = 100 * (upper - lower) / lower
  let lsb_low = (iref[63] - iref[0]) / 63
  let lsb_high = (iref[127] - iref[64]) / 63
  let dnl_low = maximum(abs((iref[1,63] - iref[0,62]) / lsb_low - 1))
  let dnl_high = maximum(abs((iref[65,127] - iref[64,126]) / lsb_high - 1))
  let dnl = dnl_low + (dnl_high - dnl_low) * (dnl_high gt dnl_low)
  let inl_low = maximum(abs((iref[0,63] - iref[0]) / lsb_low - vector(64)))
  let inl_high = maximum(abs((iref[64,127] - iref[64]) / lsb_high - vector(64)))
  let inl = inl_low + (inl_high - inl_low) * (inl_high gt inl_low)

  let step_max_pct$suffix = maximum(step)
  let step_min_pct$suffix = minimum(step)
  let dnl_max_lsb$suffix = dnl
  let inl_max_lsb$suffix = inl
  let monotonic$suffix = minimum(step) gt 0
  let ratio_code0$suffix = iref[0] / iref[64]
  let ratio_code127$suffix = iref[127] / iref[64]
  let gain_code64$suffix = iref[64] / 35u
  let step_msb_pct$suffix = 100 * (iref[64] / iref[63] - 1)
  let switch_drop_mv$suffix = 1000 * maximum(drop)
  let drain_offset_min_mv$suffix = 1000 * minimum(offset)
  let drain_offset_max_mv$suffix = 1000 * maximum(offset)
  let own_current_ua$suffix = 1e6 * maximum(own)
  print step_max_pct$suffix step_min_pct$suffix dnl_max_lsb$suffix inl_max_lsb$suffix monotonic$suffix
  print ratio_code0$suffix ratio_code127$suffix gain_code64$suffix step_msb_pct$suffix switch_drop_mv$suffix
  print drain_offset_min_mv$suffix drain_offset_max_mv$suffix own_current_ua$suffix
end
.endc

.end
