# Sagvane model sweeps

# The plots are made by "make sweeps" from one signoff sim run of the sweeps
# testbench at tt, ss_cold and ff_hot, and committed beside this script. The
# datasheet names the run of the committed plots.
runs = 'build/sweeps/spec/sweeps/'
corners = 'tt ss_cold ff_hot'

set terminal pngcairo size 640,400 font ',10'
set grid
set key bottom right
set logscale x
set format x '10^{%T}'
set xlabel 'output frequency (Hz)'

# Plot THD against frequency, full and half scale, vicm 2.15 V
set output 'doc/plots/thd_sweep.png'
set title 'Model THD, vicm 2.15 V, full scale (solid) and half scale (dashed)'
set ylabel 'THD (dB)'
set xrange [500:500e3]
set key outside right top
plot for [corner in corners] runs.corner.'/thd_sweep.txt' \
         using 1:($2 == 2.15 && strcol(3) eq 'full' ? $4 : 1/0) skip 1 with linespoints lw 2 title corner.', full' noenhanced, \
     for [corner in corners] runs.corner.'/thd_sweep.txt' \
         using 1:($2 == 2.15 && strcol(3) eq 'half' ? $4 : 1/0) skip 1 with linespoints dt 2 title corner.', half' noenhanced

# Plot crosstalk against frequency, vicm 1.65 V
set output 'doc/plots/crosstalk_sweep.png'
set title 'Model crosstalk from a differential tone on an off channel, vicm 1.65 V'
set ylabel 'output over tone (dB)'
set xrange [*:*]
set key top left
plot for [corner in corners] runs.corner.'/crosstalk_sweep.txt' \
         using 1:($2 == 1.65 ? $3 : 1/0) skip 1 with lines lw 2 title corner noenhanced
