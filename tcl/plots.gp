# ------------------------------------------------------------------------------
# plots.gp  Datasheet curve styles and layout
# ------------------------------------------------------------------------------

# data, output_dir, the notes and the supply titles come from tcl/plots.tcl

set terminal pngcairo size 640,420 font "Sans,9" noenhanced
set grid lc rgb "#d0d0d0"
set key top right box opaque
set bmargin 5

set style line 1 lc rgb "#1f4e9a" lw 1.6 pt 7 ps 0.7
set style line 2 lc rgb "#2e8b3a" lw 1.6 pt 5 ps 0.7
set style line 3 lc rgb "#c0392b" lw 1.6 pt 9 ps 0.8
set style line 4 lc rgb "#a0a0a0" lw 0.8 pt 0

# ------------------------------------------------------------------------------
# Period against temperature
# ------------------------------------------------------------------------------

set output output_dir."/period_temperature.png"
set title "Period against temperature at 1.8 V"
set xlabel "Temperature (C)"
set ylabel "Period (us)"
set xrange [-45:130]
set xtics 15
set autoscale y
set label 1 period_note at screen 0.02, screen 0.03 font "Sans,8"
plot data."/temperature_tt.txt"      using 1:2 with linespoints ls 1 title "tt", \
     data."/temperature_ss_cold.txt" using 1:2 with linespoints ls 2 title "ss_cold", \
     data."/temperature_ff_hot.txt"  using 1:2 with linespoints ls 3 title "ff_hot"

# ------------------------------------------------------------------------------
# Trimmed error against temperature
# ------------------------------------------------------------------------------

set output output_dir."/error_temperature.png"
set title "Temperature error after the two-point trim at -40 and 125 C"
set ylabel "Reading minus temperature (C)"
set key bottom center horizontal
set offsets graph 0, graph 0, graph 0.05, graph 0.2
set label 1 error_note at screen 0.02, screen 0.03 font "Sans,8"
plot data."/samples_tt.txt"          using 1:2 with lines ls 4 title "tt samples", \
     data."/temperature_tt.txt"      using 1:3 with linespoints ls 1 title "tt", \
     data."/temperature_ss_cold.txt" using 1:3 with linespoints ls 2 title "ss_cold", \
     data."/temperature_ff_hot.txt"  using 1:3 with linespoints ls 3 title "ff_hot"

# ------------------------------------------------------------------------------
# Period against supply
# ------------------------------------------------------------------------------

set output output_dir."/period_supply.png"
set title "Period change against supply at 27 C"
set xlabel "Supply (V)"
set ylabel "Period change from 1.80 V (%)"
set xrange [1.60:2.00]
set xtics (1.62, 1.71, 1.80, 1.89, 1.98) format "%.2f"
set key top right vertical
set offsets graph 0, graph 0, graph 0.08, graph 0.05
set label 1 supply_note at screen 0.02, screen 0.03 font "Sans,8"
plot data."/supply_tt.txt"      using 1:3 with linespoints ls 1 title title_tt, \
     data."/supply_ss_cold.txt" using 1:3 with linespoints ls 2 title title_ss_cold, \
     data."/supply_ff_hot.txt"  using 1:3 with linespoints ls 3 title title_ff_hot

unset output
