# Amplitude against code: gnuplot -e "data='DIR'; out='FILE'" doc/plots/amplitude_code.gp
load data.'/amplitude.gp'

set terminal pngcairo size 800,500 font 'Sans,9' noenhanced
set output out
set title sprintf("Cinola settled tank amplitude against ACODE, Verilog-A model fitted per corner (bench model)\nrings: the bench's own transistor runs (%s), make curves", netlists)
colours = '#4a7ab8 #4a9a50 #c04040'
set xlabel 'ACODE'
set ylabel 'tank amplitude LG - LR (mV)'
set xrange [-0.5:15.5]
set xtics 1
set grid xtics ytics lc rgb '#dddddd'
set key top left font ',8'
plot for [i = 1:words(corners)] data.'/amplitude_'.word(corners, i).'.dat' using 1:2 \
         with linespoints pt 7 ps 0.5 lc rgb word(colours, i) title word(corners, i).' model', \
     for [i = 1:words(corners)] data.'/transistor_'.word(corners, i).'.dat' using 1:2 \
         with points pt 6 ps 1.8 lw 1.5 lc rgb word(colours, i) title word(corners, i).' transistors'
