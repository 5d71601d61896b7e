# Detector reading: gnuplot -e "data='DIR'; out='FILE'" doc/plots/detector.gp
load data.'/detector.gp'

set terminal pngcairo size 800,500 font 'Sans,9' noenhanced
set output out
set multiplot title sprintf("Cinola detector reading at tt, block alone, transistor level (%s)\nbench det_read, %d mismatch samples at each drive, make curves", netlists, samples)

# READING
set lmargin 11
set rmargin 3
set size 1, 0.53
set origin 0, 0.39
set xrange [0:1200]
set format x ''
set ylabel '(DETP - DETN) / 0.66 (mV)'
set yrange [0:1300]
set ytics 200
set grid xtics ytics lc rgb '#dddddd'
set key top left reverse Left font ',8'
plot x with lines dt 2 lc rgb '#666666' title 'ideal', \
     1.1 * x with lines lc rgb '#c04040' title '+/-10 % limit', \
     0.9 * x with lines lc rgb '#c04040' notitle, \
     data.'/detector.dat' using 1:3:2:4 with yerrorbars pt 7 ps 0.5 lc rgb '#4a7ab8' title 'mean, least and most of the samples'

# ERROR
set size 1, 0.42
set origin 0, 0.0
set format x '%g'
set xlabel 'LG amplitude (mV)'
set ylabel 'reading error (%)'
set yrange [-12:12]
set ytics 5
unset key
plot 10 with lines lc rgb '#c04040', -10 with lines lc rgb '#c04040', 0 with lines dt 2 lc rgb '#666666', \
     data.'/detector.dat' using 1:(($3 / $1 - 1) * 100):(($2 / $1 - 1) * 100):(($4 / $1 - 1) * 100) \
         with yerrorbars pt 7 ps 0.5 lc rgb '#4a7ab8'
unset multiplot
