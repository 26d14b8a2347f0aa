set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set encoding utf8
set output sprintf("%s/plot_noise.png", doc)

# the integrated noise that the deck printed, for the legend
total = real(system(sprintf("sed -n 's/^vn_uvrms = //p' %s/run.log", run)))

set title "Output noise density at VREF, full rate, default level, tt"
set logscale xy
set xrange [10:1e5]
set format x "10^{%L}"
set format y "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "noise density (V/√Hz)"
set grid xtics mxtics ytics mytics
set key top right

plot sprintf("%s/noise.txt", run) using 1:2 with lines linewidth 2 \
    title sprintf("VREF, %.1f µV rms from 10 Hz to 100 kHz", total)
