# Carrier against temperature and supply: gnuplot -e "data='DIR'; out='FILE'" doc/plots/carrier.gp
load data.'/carrier.gp'

set terminal pngcairo size 800,500 font 'Sans,9' noenhanced
set output out
set multiplot layout 1,2 title sprintf("Cinola carrier at tt, trim code %d held, lowest code, transistor level (%s)\nfreq bench deck, make curves", trim_code, netlists)
set grid xtics ytics lc rgb '#dddddd'
set ylabel 'carrier (MHz)'
set format y '%.2f'
stats data.'/carrier_temp.dat' using 2 name 'temp' nooutput
stats data.'/carrier_vdd.dat' using 2 name 'vdd' nooutput
set yrange [floor(5 * (temp_min < vdd_min ? temp_min : vdd_min)) / 5.0 - 0.1 : \
            ceil(5 * (temp_max > vdd_max ? temp_max : vdd_max)) / 5.0 + 0.1]
unset key

set title sprintf('VDD 1.8 V, %+.0f to %+.0f ppm from 27 C', temp_low_ppm, temp_high_ppm) font ',9'
set xlabel 'temperature (C)'
set xrange [-50:135]
set xtics 40
plot data.'/carrier_temp.dat' using 1:2 with linespoints pt 7 ps 0.7 lw 1.5 lc rgb '#4a7ab8'

set title sprintf('27 C, pushing %.2f ppm/mV', pushing_ppm_per_mv) font ',9'
set xlabel 'VDD (V)'
set xrange [1.6:2.0]
set xtics 0.1
set format x '%.2f'
plot data.'/carrier_vdd.dat' using 1:2 with linespoints pt 7 ps 0.7 lw 1.5 lc rgb '#c04040'
unset multiplot
