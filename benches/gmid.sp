gmid: inversion coefficient of the multiplier and stack units from gm/Id
.include $ROOT/spice/gavrefless_ldo.spice

* one finger of each: M1 and its twins, M_BOOST, M_NA and M_N4
vdrain d 0 {vdd/3}
vgate g 0 0
xm1 d1 g 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
xboost d2 g 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
xna d3 g 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
vm1 d d1 0
vboost d d2 0
vna d d3 0

.control
set num_threads=1
save v(g) i(vm1) i(vboost) i(vna)
dc vgate 0 1.2 2m
let vg = v(g)[1,600]

* EKV: gm/Id falls to half its weak-inversion value at IC = 2
let l1 = ln(i(vm1))
let l2 = ln(i(vboost))
let l3 = ln(i(vna))
let r1 = (l1[1,600] - l1[0,599]) / 2m
let r2 = (l2[1,600] - l2[0,599]) / 2m
let r3 = (l3[1,600] - l3[0,599]) / 2m
let half1 = vecmax(r1) / 2
let half2 = vecmax(r2) / 2
let half3 = vecmax(r3) / 2
* last gate voltage above half the peak, searched from the top down
let i1 = 0
let i2 = 0
let i3 = 0
let k = 599
while k > 0
  if i1 = 0
    if r1[k] > half1
      let i1 = i(vm1)[k]
    end
  end
  if i2 = 0
    if r2[k] > half2
      let i2 = i(vboost)[k]
    end
  end
  if i3 = 0
    if r3[k] > half3
      let i3 = i(vna)[k]
    end
  end
  let k = k - 1
end

* no crossing leaves the figures unprinted, so the run fails
if i1 * i2 * i3 = 0
  quit 1
end

* specific current per square, then IC at the operating currents of the whole units
let ispec_hv_l4 = i1 / 2 / 2.5
let ispec_lv_l4 = i2 / 2 / 2
let ispec_hv_l2 = i3 / 2 / 5
let ic_m1 = 1e-6 / (ispec_hv_l4 * 50)
let ic_m2 = 1e-6 / (ispec_hv_l4 * 400)
let ic_boost = 2.0e-6 / (ispec_lv_l4 * 28)
let ic_na = 2.0e-6 / (ispec_hv_l2 * 90)
let slope_m1 = 1 / vecmax(r1) * 1000
let slope_boost = 1 / vecmax(r2) * 1000
let ua1 = ispec_hv_l4 * 1e6
let ua2 = ispec_lv_l4 * 1e6
let ua3 = ispec_hv_l2 * 1e6
echo "ispec_hv_l4_ua = $&ua1"
echo "ispec_lv_l4_ua = $&ua2"
echo "ispec_hv_l2_ua = $&ua3"
echo "nut_hv_mv = $&slope_m1"
echo "nut_lv_mv = $&slope_boost"
echo "ic_m1 = $&ic_m1"
echo "ic_m2 = $&ic_m2"
echo "ic_boost = $&ic_boost"
echo "ic_na = $&ic_na"
.endc
.end
