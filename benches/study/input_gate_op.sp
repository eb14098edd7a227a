input_gate_op: gm and gate capacitance of a 20/2 p input device at 1 uA

* tt, 37 C, 3.3 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 37

vdd vdd 0 3.3

* P DIODE AT 1 UA
i1 d1 0 1u
XM1 d1 d1 vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1

.control
let misses = 0
op

* a run that did not converge leaves the mark 1e99
let gm = 1e99
let gm = @n.xm1.nsg13_hv_pmos[gm]
let cgg = 1e99
let cgg = @n.xm1.nsg13_hv_pmos[cgg]
if gm gt 0 and gm lt 1
  let gm_us = gm * 1e6
  echo "gm_us = $&gm_us"
else
  echo "MISS gm_us: no operating point of XM1"
  let misses = misses + 1
end
if cgg gt 0 and cgg lt 1
  let cgg_ff = cgg * 1e15
  echo "cgg_ff = $&cgg_ff"
else
  echo "MISS cgg_ff: no operating point of XM1"
  let misses = misses + 1
end

if misses gt 0
  echo "Error: input_gate_op: $&misses figure(s) not measured"
  set noaskquit
  quit 1
end
.endc

.end
