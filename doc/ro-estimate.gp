# This script generated doc/ro-estimate.png (gnuplot 6.0, run from the project's root):
#   gnuplot doc/ro-estimate.gp
# The figures are those of doc/study-ro-estimate.md, tt, 3.3 V, 37 C, run on 2026-12-24 at
# 05:11 UTC. The simulated rout is signoff sim signoff/mirrors.toml CELL --corner tt, the
# estimates are benches/study/ro_estimate.awk on the output of benches/study/ro_estimate.sp. NaN
# marks a form that the thesis does not give for the cell.

set terminal pngcairo size 900,640 font "DejaVu Sans,11"
set output "doc/ro-estimate.png"

# CELL, SIMULATED, THESIS FORM, GM RO RO WITH R_IN INFINITE, WITH GMB (MOHM), LABEL SIDE
$rout << EOD
n_basic    149.2042  149.426  NaN      149.426  1
p_basic    705.9901  707.209  NaN      707.209  1
n_cascode  10454.37  8082.99  NaN      10512.8  -1
n_wilson   68194.35  27129.2  54258.4  68501    -1
p_cascode  256076.5  181630   NaN      257406   -1
p_wilson   486017.6  120212   240423   512495   1
EOD

set title "rout of out1 by hand and from signoff sim (extracted, tt, 3.3 V, 37 °C, 2026-12-24 05:11 UTC)"
set xlabel "simulated rout (MΩ), signoff sim, VDD/2 ± 0.1 V"
set ylabel "estimated rout (MΩ)"
set logscale xy
set format x "10^{%L}"
set format y "10^{%L}"
set xrange [80:2e6]
set yrange [80:2e6]
set size ratio -1
set grid
set key top left Left reverse box opaque font ",10"

plot x with lines dashtype 2 linecolor "gray40" title "estimate = simulation", \
     $rout using 2:3 with points pointtype 6 pointsize 1.6 linecolor "#c0392b" title "thesis form as printed (r_{ds2}, Eq. 3.7, Eq. 3.9)", \
     $rout using 2:4 with points pointtype 8 pointsize 1.6 linecolor "#2471a3" title "g_m r_o r_o, r_{in} infinite (Wilson)", \
     $rout using 2:5 with points pointtype 5 pointsize 1.0 linecolor "black" title "with g_{mb} (small-signal, every term)", \
     $rout using 2:($6 > 0 ? $5 : NaN):1 with labels left offset 1.2,0 font ",10" noenhanced notitle, \
     $rout using 2:($6 < 0 ? $5 : NaN):1 with labels right offset -1.2,0 font ",10" noenhanced notitle
