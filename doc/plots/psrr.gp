set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set encoding utf8
set output sprintf("%s/plot_psrr.png", doc)

set title "Supply rejection at VREF, default level, 100 pF load, tt"
set logscale x
set xrange [10:1e7]
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "PSRR (dB)"
set grid xtics mxtics ytics
set key top right

plot sprintf("%s/psrr_full.txt", run) using 1:2 with lines linewidth 2 title "full rate", \
     sprintf("%s/psrr_low.txt", run) using 1:2 with lines linewidth 2 title "low power"
