# dat_p against clk_p, edge by edge, across the code 11 to 12 step in the core bench at tt
set terminal pngcairo size 700,380 font ",9"
set output output
set termoption noenhanced
set grid
set xlabel "time (ns)"
set ylabel "dat_p after clk_p (deg)"
set key bottom right
set title "Coarse step, code 11 to 12 at 600 MHz, tt (core bench, transistors, extracted rings)"
set arrow from assert_at+0, graph 0 to assert_at+0, graph 1 nohead dashtype 2
set arrow from drop_at+0, graph 0 to drop_at+0, graph 1 nohead dashtype 3
set label "new tap on" at assert_at+0.5, graph 0.92
set label "old tap off" at drop_at+0.5, graph 0.92
plot folder."/coarse_step.txt" using 1:2 with linespoints pointtype 7 pointsize 0.5 notitle
