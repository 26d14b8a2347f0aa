set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set encoding utf8
set output sprintf("%s/plot_startup.png", doc)

set title "Start-up after a 10 µs supply ramp to 3.3 V, full rate, default level, tt"
set xrange [0:300]
set yrange [0:*]
set xlabel "time (µs)"
set ylabel "voltage (V)"
set grid
set key right center

plot sprintf("%s/startup.txt", run) using ($1 * 1e6):2 with lines linewidth 2 title "VDD", \
     "" using ($1 * 1e6):3 with lines linewidth 2 title "VREF", \
     "" using ($1 * 1e6):4 with lines linewidth 2 dashtype 2 title "VCORE"
