# dat_p against clk_p, edge by edge, across the code 11 to 12 step in the core bench at tt
set terminal pngcairo size 700,380 font ",9"
set output output
set termoption noenhanced
set grid
set xlabel "time (ns)"
set ylabel "dat_p after clk_p (deg)"
set key bottom right
set title "Coarse step, code 11 to 12 at 600 MHz, tt (core bench, transistors, extracted rings)"
set arrow from switch_at+0, graph 0 to switch_at+0, graph 1 nohead dashtype 2
set label "tap switch and fine jump" at switch_at+0.5, graph 0.92
plot folder."/coarse_step.txt" using 1:2 with linespoints pointtype 7 pointsize 0.5 notitle
