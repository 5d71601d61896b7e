# Wake-up: gnuplot -e "data='DIR'; out='FILE'" doc/plots/wakeup.gp
load data.'/wakeup.gp'
ready_at = release_ns + ready_ns
stop = 100 * ceil((ready_at + 80) / 100.0)

set terminal pngcairo size 800,500 font 'Sans,9' noenhanced
set output out
set multiplot title sprintf("Cinola wake-up from power-down at tt, lowest code, transistor level (%s)\nbench top, make curves", netlists)

# TANK
set lmargin 11
set rmargin 3
set size 1, 0.5
set origin 0, 0.43
set xrange [0:stop]
set format x ''
set ylabel 'LG - LR (V)'
set yrange [-0.6:0.6]
set ytics 0.2
set grid xtics ytics lc rgb '#dddddd'
set arrow 1 from release_ns, graph 0 to release_ns, graph 1 nohead dt 2 lc rgb '#666666'
set arrow 2 from ready_at, graph 0 to ready_at, graph 1 nohead dt 2 lc rgb '#666666'
set label 1 'PD released' at release_ns + 4, 0.54 font ',8'
set label 2 sprintf('READY %.0f ns after PD, %.0f mV settled', ready_ns, amp_final_mv) at ready_at - 4, 0.54 right font ',8'
unset key
plot data.'/wakeup_tank.dat' using 1:3:2 with filledcurves lc rgb '#4a7ab8'

# LOGIC
unset label
set size 1, 0.45
set origin 0, 0.0
set format x '%g'
set xlabel 'time (ns)'
set ylabel 'logic, 0 to 1.8 V each'
set yrange [-0.3:8]
set ytics ('READY' 0.8, 'FLAG' 2.8, 'CMPEN' 4.8, 'EN' 6.8)
set grid xtics noytics
plot data.'/wakeup_logic.dat' using 1:(6 + $2 / 1.125) with lines lw 1.5 lc rgb '#b8504a', \
     ''                       using 1:(4 + $3 / 1.125) with lines lw 1.5 lc rgb '#b8504a', \
     ''                       using 1:(2 + $4 / 1.125) with lines lw 1.5 lc rgb '#b8504a', \
     ''                       using 1:($5 / 1.125) with lines lw 1.5 lc rgb '#b8504a'
unset multiplot
