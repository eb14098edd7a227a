* Keep a line above .control. When an included file opens with .control, ngspice 45 also reads
* the block's dc command as a netlist .dc line and the run fails.
.control
set noaskquit
unset ladder_fault

* DECK
* Every read starts from the mark 1e99, which a failed read leaves in place.
let lad_vdd = 1e99
let lad_vdd = @vdd[dc]
let lad_ctl0 = 1e99
let lad_ctl0 = @vctl[dc]
if lad_vdd gt 0 and lad_vdd lt 10
else
  echo "Error: ladder_dc.ctl: the supply source vdd is missing or not positive"
  set ladder_fault
end
if abs(lad_ctl0) lt 1e30
else
  echo "Error: ladder_dc.ctl: the input control source vctl is missing"
  set ladder_fault
end
if $?ladder_fault
  quit 1
end
let lad_half = lad_vdd / 2
set lad_half = "$&lad_half"

* COARSE SWEEP
* Iin 0 .. 11 uA in 50 nA steps. ctl in V reads as Iin in uA.
dc vctl 0 11 0.05
set lad_dcplot = $curplot
let lad_n = 0
let lad_n = length(v(ctl))
let lad_last = 0
let lad_last = v(ctl)[lad_n - 1]
if lad_n eq 221 and abs(lad_last - 11) lt 1e-9
else
  echo "Error: ladder_dc.ctl: the sweep of vctl over 0 .. 11 did not run to its end (no convergence, or node ctl missing)"
  quit 1
end

* first rising crossing of VDD/2 on each Dk, which must start low. Figures go to list variables,
* because a vector made here is left behind in this plot by the sweeps that follow.
set lad_tc = ( )
foreach k 1 2 3 4 5 6 7 8
  let lad_d0 = 1e99
  let lad_d0 = v(d{$k})[0]
  let lad_tc = -1
  meas dc lad_tc when v(d{$k})=$lad_half rise=1
  if lad_d0 lt $lad_half and lad_tc gt 0 and lad_tc lt 11
    set lad_tc = ( $lad_tc "$&lad_tc" )
  else
    echo "Error: ladder_dc.ctl: D$k does not rise through VDD/2 between 0 and 11 uA (node d$k missing, or no crossing)"
    set ladder_fault
    set lad_tc = ( $lad_tc 0 )
  end
end

* input pin at 9 uA and supply current midway between thresholds, current into vdd alone
let lad_vin9 = 1e99
meas dc lad_vin9 find v(inp) at=9
if abs(lad_vin9) lt 1e30
  set lad_vin9 = "$&lad_vin9"
else
  echo "Error: ladder_dc.ctl: no voltage on the input pin inp at 9 uA"
  set ladder_fault
end
let lad_idd = -i(vdd) * 1e6
set lad_idd = ( )
foreach j 1 2 3 4 5 6 7 8 9
  let lad_at = $j - 0.5
  let lad_i = 1e99
  meas dc lad_i find lad_idd at=$&lad_at
  if abs(lad_i) lt 1e30
    set lad_idd = ( $lad_idd "$&lad_i" )
  else
    echo "Error: ladder_dc.ctl: no supply current at $&lad_at uA"
    set ladder_fault
    set lad_idd = ( $lad_idd 0 )
  end
end
if $?ladder_fault
  echo "Error: ladder_dc.ctl: no figure printed"
  quit 1
end

* FINE SWEEPS
* 2 nA steps over 120 nA around each coarse crossing, interpolated
set lad_tdc = ( )
foreach k 1 2 3 4 5 6 7 8
  let lad_lo = $lad_tc[$k] - 0.06
  let lad_hi = $lad_tc[$k] + 0.06
  dc vctl $&lad_lo $&lad_hi 0.002
  let lad_n = 0
  let lad_n = length(v(ctl))
  let lad_t = -1
  meas dc lad_t when v(d{$k})=$lad_half rise=1
  * the sweep made a new plot, so the bounds are made again in it
  let lad_lo = $lad_tc[$k] - 0.06
  let lad_hi = $lad_tc[$k] + 0.06
  * 60 or 61 points, as the sweep's rounding falls, from lad_lo to within a step of lad_hi
  let lad_first = 1e99
  let lad_last = -1e99
  let lad_first = v(ctl)[0]
  let lad_last = v(ctl)[lad_n - 1]
  if lad_n ge 60 and lad_n le 61 and abs(lad_first - lad_lo) lt 1e-6 and lad_last gt lad_hi - 0.0021 and lad_t gt lad_lo and lad_t lt lad_hi
    set lad_tdc = ( $lad_tdc "$&lad_t" )
  else
    echo "Error: ladder_dc.ctl: the fine sweep of level $k did not converge or lost its crossing"
    set ladder_fault
    set lad_tdc = ( $lad_tdc 0 )
  end
end
setplot $lad_dcplot
if $?ladder_fault
  echo "Error: ladder_dc.ctl: no figure printed"
  quit 1
end

* FIGURES
foreach k 1 2 3 4 5 6 7 8
  echo "level{$k}_tdc_ua = $lad_tdc[$k]"
end
echo "vin_9ua_v = $lad_vin9"
let lad_worst = -1e99
set lad_label = ( 0 1 2 3 4 5 6 7 8 )
foreach j 1 2 3 4 5 6 7 8 9
  echo "idd_{$lad_label[$j]}_ua = $lad_idd[$j]"
  if $lad_idd[$j] gt lad_worst
    let lad_worst = $lad_idd[$j]
  end
end
echo "idd_mid_max_ua = $&lad_worst"
.endc
