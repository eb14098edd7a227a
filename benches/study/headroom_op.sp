headroom_op: one-device operating points of the input path and the clamp follower

* corner, replaced by benches/rerun.sh
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 37

vdd vdd 0 3.0

* P DIODES
* 2/10 at 8 uA, 20/2 at 9 uA, 3/10 at 1 uA
i1 d1 0 8u
XM1 d1 d1 vdd vdd sg13_hv_pmos w=2u l=10u ng=1 m=1
i2 d2 0 9u
XM2 d2 d2 vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
i3 d3 0 1u
XM3 d3 d3 vdd vdd sg13_hv_pmos w=3u l=10u ng=1 m=1

* CLAMP FOLLOWER
* 1/1 n follower, drain on VDD, gate at 2.0 V, at 1 nA and at 8 uA
vg g 0 2.0
i4 s4 0 1n
XM4 vdd g s4 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
i5 s5 0 8u
XM5 vdd g s5 0 sg13_hv_nmos w=1u l=1u ng=1 m=1

.control
let misses = 0
op

* a run that did not converge leaves the mark 1e99
let p2_10_8u_vsg = 1e99
let p2_10_8u_vsg = v(vdd) - v(d1)
let p20_2_9u_vsg = 1e99
let p20_2_9u_vsg = v(vdd) - v(d2)
let p3_10_1u_vsg = 1e99
let p3_10_1u_vsg = v(vdd) - v(d3)
let n1_1_1n_vsource = 1e99
let n1_1_1n_vsource = v(s4)
let n1_1_8u_vsource = 1e99
let n1_1_8u_vsource = v(s5)

foreach name p2_10_8u_vsg p20_2_9u_vsg p3_10_1u_vsg n1_1_1n_vsource n1_1_8u_vsource
  let value = $name
  if value gt 0 and value lt 3.0
    echo "$name = $&value"
  else
    echo "MISS $name: no operating point inside 0 .. 3.0 V"
    let misses = misses + 1
  end
end

if misses gt 0
  echo "Error: headroom_op: $&misses figure(s) not measured"
  set noaskquit
  quit 1
end
.endc

.end
