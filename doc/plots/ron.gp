# Sagvane8 on-resistance plot

# The plot is made by "make plots" from signoff sim runs of the ron
# testbench at each corner, and committed beside this script.
runs = 'build/signoff/sagvane8.sim.ron/spec/ron/'
pick = "< sed -n 's/^pin \\([0-9.]*\\) V: \\([0-9.e+-]*\\) ohm p side, \\([0-9.e+-]*\\) ohm n side.*/\\1 \\2 \\3/p' "

set terminal pngcairo size 640,400 font ',10' noenhanced
set grid
set key bottom right

# Plot both sides at each corner
set output 'doc/plots/ron.png'
set title 'Bootstrapped switch, pin to mux line with esd, schematic'
set xlabel 'pin voltage (V)'
set ylabel 'on-resistance (ohm)'
set yrange [550:700]
plot pick.runs.'tt/run.log' using 1:2 with linespoints lw 2 title 'tt, p side', \
     '' using 1:3 with points pt 6 ps 1.5 title 'tt, n side', \
     pick.runs.'ss_cold/run.log' using 1:2 with linespoints lw 2 title 'ss_cold, p side', \
     '' using 1:3 with points pt 6 ps 1.5 title 'ss_cold, n side', \
     pick.runs.'ff_hot/run.log' using 1:2 with linespoints lw 2 title 'ff_hot, p side', \
     '' using 1:3 with points pt 6 ps 1.5 title 'ff_hot, n side'
