# Output phase noise by source at 600 MHz in lock at ss, from the model's estimate
set terminal pngcairo size 700,420 font ",9"
set output output
set logscale x
set grid
set format x "10^{%L}"
set xlabel "offset (Hz)"
set ylabel "L(f) (dBc/Hz)"
set yrange [-180:-80]
set key top right
set title "600 MHz at ss, model estimate from ring ISF and block noise (not a noise simulation)"
plot folder."/phase_noise.txt" using 1:2 with lines linewidth 2 title "rings", \
     "" using 1:3 with lines title "pump", \
     "" using 1:4 with lines title "bias", \
     "" using 1:5 with lines title "vosc", \
     "" using 1:6 with lines title "R1", \
     "" using 1:7 with lines linewidth 2 dashtype 2 linecolor "black" title "total"
