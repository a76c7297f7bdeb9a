# Lock plots from the loop bench's run folder (gnuplot -e "folder='...'")
set terminal pngcairo size 800,700 font ",10"
if (!exists("output")) output = "doc/lock_tt.png"
if (!exists("corner")) corner = "tt"
set output output
set multiplot layout 2,1
set grid
set key top right

set title sprintf("Settling run at %s: behavioural oscillator and dividers, transistor PFD, pump, filter, regulator", corner)
set xlabel "time (us)"
set ylabel "PFD error, fb - ref (ps)"
plot folder."/settle_errors.txt" using ($1*1e6):2 with linespoints pointtype 7 pointsize 0.4 title "settling run"

set title sprintf("Transistor run at %s: whole top started in lock, 1 ns reference step (extracted rings), and the model", corner)
set xlabel "reference edge after the step"
set ylabel "PFD error, fb - ref (ps)"
set xtics 1
plot folder."/step_errors.txt" using 1:2 with linespoints pointtype 7 title "transistors", \
     folder."/step_errors.txt" using 1:3 with linespoints pointtype 6 title "model"

unset multiplot
