# Lock transient at tt from the loop bench's run folder (gnuplot -e "folder='...'")
set terminal pngcairo size 800,450 font ",10"
if (!exists("output")) output = "doc/lock_tt.png"
set output output
set title "SAFIQ lock at tt: whole transistor loop, schematic, 1 ns reference step (loop bench)"
set xlabel "time (us)"
set ylabel "volts"
set key bottom right
set grid
plot folder."/lock.txt" using ($1*1e6):2 with lines title "vctrl", \
     folder."/lock.txt" using ($3*1e6):4 with lines title "vosc"
