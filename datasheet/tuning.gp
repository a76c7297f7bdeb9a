# Tuning curves from the osc bench, one panel a corner (gnuplot -e "folder='...'; output='...'")
set terminal pngcairo size 900,330 font ",9"
set output output
set termoption noenhanced
set multiplot layout 1,3
set grid
set xlabel "vctrl (V)"
set ylabel "frequency (MHz)"
set yrange [150:1350]
set key off
set xtics 0.1
do for [corner in "tt ss ff"] {
  set title sprintf("%s, bands 0 (top) to 7", corner)
  plot for [band=0:7] folder."/tuning_".corner.".txt" index band using 1:2 with linespoints pointtype 7 pointsize 0.5
}
unset multiplot
