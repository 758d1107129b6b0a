# Sagvane datasheet plots

# The plots are made by "make plots" from signoff sim runs at tt, with the
# OTA, CMFB and rnet extracted, and committed beside this script.
runs = 'build/signoff'
settle = runs.'/sagvane.sim.settle/spec/settle/tt_vicm_1.15/settle.txt'
loop = runs.'/sagvane.sim.stability/spec/stability/tt_vicm_1.15/'
startup = runs.'/sagvane.sim.startup/spec/startup/tt/startup.txt'

set terminal pngcairo size 640,400 font ',10'
set grid
set key top right

# Plot the 2 V differential step
set output 'doc/plots/settle.png'
set title 'Differential output step, tt, vicm 1.15 V, core extracted'
set xlabel 'time (us)'
set ylabel 'outp - outn (V)'
plot settle using ($1*1e6):($2-$3) skip 1 with lines lw 2 title 'outp - outn', \
     '' using ($1*1e6):2 skip 1 with lines title 'outp', \
     '' using ($1*1e6):3 skip 1 with lines title 'outn'

# Plot both loop gains
set output 'doc/plots/loop.png'
set title 'Loop gain by Tian''s method, tt, vicm 1.15 V, core extracted'
set logscale x
set format x '10^{%T}'
set xlabel 'frequency (Hz)'
set ylabel 'loop gain (dB)'
set y2label 'phase (deg)'
set y2tics
set ytics nomirror
plot loop.'loop_on_dm.txt' using 1:2 skip 1 with lines lw 2 title 'differential, gain', \
     loop.'loop_on_cm.txt' using 1:2 skip 1 with lines lw 2 title 'common mode, gain', \
     loop.'loop_on_dm.txt' using 1:3 skip 1 axes x1y2 with lines dt 2 title 'differential, phase', \
     loop.'loop_on_cm.txt' using 1:3 skip 1 axes x1y2 with lines dt 2 title 'common mode, phase'
unset logscale x
unset y2tics
unset y2label
set format x '%g'
set ytics mirror

# Plot the start-up after the supply ramp
set output 'doc/plots/startup.png'
set title 'Start-up, avdd ramp over 5 us then dvdd, tt, core extracted'
set xlabel 'time (us)'
set ylabel 'voltage (V)'
plot startup using ($1*1e6):2 skip 1 with lines lw 2 title 'outp', \
     '' using ($1*1e6):3 skip 1 with lines lw 2 title 'outn', \
     '' using ($1*1e6):4 skip 1 with lines title 'vocm'
