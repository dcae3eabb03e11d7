* caltide_tcgen alone: the swing offset that the reference takes, V_OFF, from I_0 at two swings

vdd12 vdd12 0 1.2
vbp vbp 0 0.55
xgen vdd12 0 icomp vbp ref ref caltide_tcgen
vmeas dac icomp 0
xdiode dac dac vdd12 vdd12 sg13_lv_pmos w=154u l=14u ng=220 m=1

* R_0 below the offset tap as drawn, two rppd segments of 11.16 um: I_0 from the voltage across the extracted
* R_0, whose scale drops out of V_OFF
vr0copy r0copy0 0 0.1
xr0copy1 r0copy0 r0copy1 0 rppd w=1u l=11.16u m=1 b=0
xr0copy2 r0copy1 0 0 rppd w=1u l=11.16u m=1 b=0

.control
set num_threads=1

* I_0 = (V_SW - V_OFF) / R at two swings gives V_OFF = (I_2 V_1 - I_1 V_2) / (I_2 - I_1), the OTA's offset
* included
foreach celsius -40 27 125
  option temp=$celsius
  dc vbp 0.5 0.6 0.1
  let i0 = (v(xgen.r0top) - v(xgen.vr0)) * abs(i(vr0copy)) / 0.1
  let swing = 1.2 - v(vbp)
  let voff_mv = 1000 * (i0[1] * swing[0] - i0[0] * swing[1]) / (i0[1] - i0[0])
  echo "temp_c = $celsius"
  print voff_mv
  if $celsius = -40
    set cold = "$&voff_mv"
  end
  if $celsius = 125
    let voff_change_mv = abs(voff_mv - $cold)
    print voff_change_mv
  end
  destroy all
end
.endc

.end
