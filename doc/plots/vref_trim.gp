set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set encoding utf8

# SHARED VOLTAGE RANGE
# Both modes get the same range, so the two panels compare by eye.
low = 1e9
high = -1e9
do for [mode in "full low"] {
    do for [level = 0:6] {
        stats sprintf("%s/vref_%s_level%d.txt", run, mode, level) using 2 nooutput
        low = STATS_min < low ? STATS_min : low
        high = STATS_max > high ? STATS_max : high
    }
}
set yrange [low - 0.002 : high + 0.002]

# AXES
set xrange [-40:125]
set xtics -40, 20
set xlabel "temperature (°C)"
set ylabel "VREF (V)"
set format y "%.3f"
set grid
set key outside right center title "level" reverse Left
set lmargin 9

# ONE PANEL A MODE
do for [mode in "full low"] {
    set output sprintf("%s/plot_vref_trim_%s.png", doc, mode)
    set title sprintf("VREF over temperature at each trim level, %s, tt", mode eq "full" ? "full rate" : "low power")
    plot for [level = 0:6] sprintf("%s/vref_%s_level%d.txt", run, mode, level) using 1:2 \
        with lines linewidth 2 title (level == 3 ? "3 (default)" : sprintf("%d", level))
}
