* Keep a line above .control. When an included file opens with .control, ngspice 45 also reads
* the block's first analysis as a netlist line and the run fails.
.control
set noaskquit
unset ladder_fault

* DECK
let lad_vdd = 1e99
let lad_vdd = @vdd[dc]
let lad_ctl0 = 1e99
let lad_ctl0 = @vctl[dc]
if lad_vdd gt 0 and lad_vdd lt 10 and abs(lad_ctl0) lt 1e30
else
  echo "Error: ladder_step.ctl: the supply source vdd or the input control source vctl is missing"
  quit 1
end
let lad_half = lad_vdd / 2
set lad_half = "$&lad_half"

* STAIRCASE
* For each level k, Iin steps from k - 1/2 up to k + 1/2 at 2 (3k - 2) us (Dk rises), down again
* 2 us later (Dk falls) and back up after 2 us more, so that the next level starts from its own
* k - 1/2. Every edge is 1 ns.
set lad_pwl = ( 0 0.5 )
foreach k 1 2 3 4 5 6 7 8
  let lad_lo = $k - 0.5
  let lad_hi = $k + 0.5
  let lad_t0 = 2 * (3 * $k - 2) * 1e-6
  let lad_t1 = lad_t0 + 1e-9
  let lad_t2 = lad_t0 + 2e-6
  let lad_t3 = lad_t0 + 2.001e-6
  let lad_t4 = lad_t0 + 4e-6
  let lad_t5 = lad_t0 + 4.001e-6
  set lad_pwl = ( $lad_pwl "$&lad_t0" "$&lad_lo" "$&lad_t1" "$&lad_hi" "$&lad_t2" "$&lad_hi" )
  set lad_pwl = ( $lad_pwl "$&lad_t3" "$&lad_lo" "$&lad_t4" "$&lad_lo" "$&lad_t5" "$&lad_hi" )
end
alter @vctl[pwl] = [ $lad_pwl ]
tran 1n 49u 0 2n
let lad_tend = 0
let lad_tend = time[length(time) - 1]
if abs(lad_tend - 49e-6) lt 1e-12
else
  echo "Error: ladder_step.ctl: the step run stopped before its end (no convergence)"
  quit 1
end

* DELAYS
* from each edge to Dk through VDD/2, which must come before the next edge
set lad_rise = ( )
set lad_fall = ( )
foreach k 1 2 3 4 5 6 7 8
  let lad_up = 2 * (3 * $k - 2) * 1e-6
  let lad_dn = lad_up + 2e-6
  let lad_tr = -1
  meas tran lad_tr when v(d{$k})=$lad_half rise=1 td=$&lad_up
  let lad_tf = -1
  meas tran lad_tf when v(d{$k})=$lad_half fall=1 td=$&lad_dn
  let lad_dr = (lad_tr - lad_up) * 1e9
  let lad_df = (lad_tf - lad_dn) * 1e9
  if lad_dr gt 0 and lad_dr lt 2000 and lad_df gt 0 and lad_df lt 2000
    set lad_rise = ( $lad_rise "$&lad_dr" )
    set lad_fall = ( $lad_fall "$&lad_df" )
  else
    echo "Error: ladder_step.ctl: D$k does not follow its steps within 2 us (node d$k missing?)"
    set ladder_fault
    set lad_rise = ( $lad_rise 0 )
    set lad_fall = ( $lad_fall 0 )
  end
end
if $?ladder_fault
  echo "Error: ladder_step.ctl: no figure printed"
  quit 1
end

* FIGURES
* the largest delay, and the first level and edge that has it
let lad_worst = -1
let lad_worst_k = 0
let lad_worst_rise = 0
foreach k 1 2 3 4 5 6 7 8
  echo "level{$k}_rise_ns = $lad_rise[$k]"
  echo "level{$k}_fall_ns = $lad_fall[$k]"
  if $lad_rise[$k] gt lad_worst
    let lad_worst = $lad_rise[$k]
    let lad_worst_k = $k
    let lad_worst_rise = 1
  end
  if $lad_fall[$k] gt lad_worst
    let lad_worst = $lad_fall[$k]
    let lad_worst_k = $k
    let lad_worst_rise = 0
  end
end
echo "settle_ns = $&lad_worst"
echo "settle_level = $&lad_worst_k"
echo "settle_rising = $&lad_worst_rise"
.endc
