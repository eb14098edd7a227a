* Keep a line above .control. When an included file opens with .control, ngspice 45 also reads
* the block's first analysis as a netlist line and the run fails.
.control
set noaskquit
unset ladder_fault

* THRESHOLDS
* ladder_dc.ctl runs first and leaves each level's DC threshold, its sweep plot and VDD/2.
if  $?lad_tdc and $?lad_dcplot and $?lad_half 
else
  echo "Error: ladder_ramp.ctl: no DC thresholds: include ladder_dc.ctl before this file"
  quit 1
end
if  $#lad_tdc eq 8 
else
  echo "Error: ladder_ramp.ctl: ladder_dc.ctl left $#lad_tdc thresholds, not 8"
  quit 1
end

* DECK
* Values read here are kept in variables, because a vector made now is left behind in this
* plot by the ramp.
let lad_slope = 1e99
let lad_slope = ramp_ua_per_us
let lad_from = 1e99
let lad_from = ramp_from_ua
let lad_budget = 1e99
let lad_budget = lag_budget_lsb
if lad_slope gt 0 and lad_slope lt 100
else
  echo "Error: ladder_ramp.ctl: ramp_ua_per_us must be a positive number: missing or garbled"
  set ladder_fault
end
if lad_from ge 0 and lad_from lt $lad_tdc[1] - 0.1
else
  echo "Error: ladder_ramp.ctl: ramp_from_ua must lie from 0 up to 0.1 uA below level 1: missing or garbled"
  set ladder_fault
end
if lad_budget gt 0 and lad_budget lt 10
else
  echo "Error: ladder_ramp.ctl: lag_budget_lsb must be a positive number: missing or garbled"
  set ladder_fault
end

* bias lines: p, vclamp and vlim always, the others where the deck names them
set lad_lines = ( p vclamp vlim )
foreach line x cas vbp vbn
  let lad_flag = 1e99
  let lad_flag = kick_{$line}
  if lad_flag eq 1
    set lad_lines = ( $lad_lines $line )
  else
    if lad_flag eq 0
    else
      echo "Error: ladder_ramp.ctl: kick_$line must be 0 or 1: missing or garbled"
      set ladder_fault
    end
  end
end
if $?ladder_fault
  echo "Error: ladder_ramp.ctl: no figure printed"
  quit 1
end
set lad_budget = "$&lad_budget"
set lad_from = "$&lad_from"

* RAMP
* Iin from an operating point at ramp_from_ua up to 11 uA. The time step is at most 5 ns,
* 4.5 nA of ramp.
let lad_tstop = (11 - lad_from) / lad_slope * 1e-6
set lad_tstop = "$&lad_tstop"
alter @vctl[pwl] = [ 0 $lad_from $lad_tstop 11 ]
tran 1n $lad_tstop 0 5n
set lad_trplot = $curplot
let lad_tend = 0
let lad_tend = time[length(time) - 1]
if abs(lad_tend - $lad_tstop) lt 1e-12
else
  echo "Error: ladder_ramp.ctl: the ramp stopped before its end (no convergence)"
  quit 1
end

* CROSSINGS
* Each line's kick is its value at the level's crossing less its DC value at the same input,
* read from the coarse DC sweep (0 .. 11 uA in 50 nA steps) by linear interpolation. Figures
* are kept in lists and printed only when every level was measured.
set lad_ttr = ( )
set lad_lag = ( )
set lad_kick = ( )
foreach k 1 2 3 4 5 6 7 8
  let lad_tt = -1
  meas tran lad_tt when v(d{$k})=$lad_half rise=1
  let lad_it = -1
  if lad_tt gt 0
    meas tran lad_it find v(ctl) at=$&lad_tt
  end
  let lad_lg = lad_it - $lad_tdc[$k]
  if lad_tt gt 0 and lad_it gt 0 and lad_it lt 11
    set lad_ttr = ( $lad_ttr "$&lad_it" )
    set lad_lag = ( $lad_lag "$&lad_lg" )
  else
    echo "Error: ladder_ramp.ctl: D$k does not rise through VDD/2 on the ramp to 11 uA (node d$k missing, or no crossing)"
    set ladder_fault
    set lad_ttr = ( $lad_ttr 0 )
    set lad_lag = ( $lad_lag 0 )
  end
  let lad_i = floor(lad_it / 0.05)
  let lad_f = lad_it / 0.05 - lad_i
  foreach line $lad_lines
    let lad_vt = 1e99
    let lad_vd = -1e99
    if lad_tt gt 0
      meas tran lad_vt find v($line) at=$&lad_tt
      let lad_vd = (1 - lad_f) * {$lad_dcplot}.v($line)[lad_i] + lad_f * {$lad_dcplot}.v($line)[lad_i + 1]
    end
    let lad_kv = 1000 * (lad_vt - lad_vd)
    if abs(lad_kv) lt 1e6
      set lad_kick = ( $lad_kick "$&lad_kv" )
    else
      echo "Error: ladder_ramp.ctl: no kick on line $line at D$k's crossing (node $line missing?)"
      set ladder_fault
      set lad_kick = ( $lad_kick 0 )
    end
  end
end
if $?ladder_fault
  echo "Error: ladder_ramp.ctl: no figure printed"
  quit 1
end

* FIGURES
* The worst level is the first of the largest lag.
let lad_worst = -1e99
let lad_worst_k = 0
let lad_over = 0
let kj = 0
foreach k 1 2 3 4 5 6 7 8
  echo "level{$k}_ttran_ua = $lad_ttr[$k]"
  echo "level{$k}_lag_lsb = $lad_lag[$k]"
  if $lad_lag[$k] gt lad_worst
    let lad_worst = $lad_lag[$k]
    let lad_worst_k = $k
  end
  if $lad_lag[$k] gt $lad_budget
    let lad_over = lad_over + 1
  end
  foreach line $lad_lines
    let kj = kj + 1
    echo "level{$k}_{$line}_kick_mv = $lad_kick[$&kj]"
  end
end
echo "lag_max_lsb = $&lad_worst"
echo "lag_max_level = $&lad_worst_k"
echo "lag_over_budget = $&lad_over"
.endc
