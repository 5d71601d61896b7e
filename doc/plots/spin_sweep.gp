# Spin sweep: gnuplot -e "data='DIR'; out='FILE'" doc/plots/spin_sweep.gp
load data.'/spin_sweep.gp'

set terminal pngcairo size 800,500 font 'Sans,9' noenhanced
set output out
set multiplot title sprintf("Cinola carrier shift across the spin resonance at tt, lowest code, Verilog-A model (bench model)\nfitted to transistor runs (%s), make curves", netlists)

# SHIFT
set lmargin 11
set rmargin 3
set size 1, 0.55
set origin 0, 0.37
set xrange [-5:5]
set format x ''
set ylabel 'carrier shift (MHz)'
set grid xtics ytics lc rgb '#dddddd'
set key top right font ',8'
plot data.'/spin_sweep.dat' using 1:($4 * 1e-6) with lines lw 5 lc rgb '#bbbbbb' title 'ideal, -(1/2) f eta chi''', \
     ''                     using 1:($3 * 1e-6) with linespoints pt 7 ps 0.5 lc rgb '#4a7ab8' title 'model'

# ERROR
set size 1, 0.38
set origin 0, 0.0
set format x '%g'
set xlabel 'B0 offset from resonance (linewidths)'
set ylabel 'model - ideal (% of peak)'
set title sprintf('worst %.2f %%', worst_pct) font ',8' offset 0, -0.8
unset key
plot 0 with lines dt 2 lc rgb '#666666', \
     data.'/spin_sweep.dat' using 1:5 with linespoints pt 7 ps 0.5 lc rgb '#4a7ab8'
unset multiplot
