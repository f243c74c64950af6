# gnuplot -e "runs='build/datasheet'" doc/plots.gp
if (!exists("runs")) runs = 'build/datasheet'
corners = "tt ss_cold ss_hot ff_hot"
set terminal pngcairo size 640,420 font "sans,10" noenhanced
set grid
set key top right

# pulse at 1.63 ke-, the charge arrives at 300 ns
set output 'doc/pulse_corners.png'
set xlabel 'time (us)'
set ylabel 'OUT (V)'
set xrange [0.2:2.0]
plot for [corner in corners] sprintf('%s/corners/spec/pulse/%s/pulse.dat', runs, corner) \
    skip 1 using ($1*1e6):2 with lines lw 2 title corner

# output noise density of the channel at rest, integrated .noise
set output 'doc/noise_density.png'
set logscale xy
set format x '%.0e'
set format y '%.0e'
set xlabel 'frequency (Hz)'
set ylabel 'OUT noise (V/sqrt(Hz))'
set xrange [1e3:1e9]
set key bottom left
plot for [corner in corners] sprintf('%s/corners/spec/noise/%s/noise_density.dat', runs, corner) \
    skip 1 using 1:2 with lines lw 2 title corner
unset logscale
set format x '%g'
set format y '%g'

# delay from the charge to the HIT edge, threshold 400 e- above baseline
set output 'doc/delay_charge.png'
set logscale x
set xtics ('500' 500, '1k' 1000, '2k' 2000, '5k' 5000, '10k' 10000, '20k' 20000, '50k' 50000)
set xlabel 'charge (e-)'
set ylabel 'delay to HIT (ns)'
set xrange [500:50000]
set yrange [0:*]
set key top right
plot for [corner in corners] sprintf('%s/corners/spec/dead_time/%s/dead_time.dat', runs, corner) \
    skip 1 using 1:2 with linespoints lw 2 title corner

# time over threshold and dead time
set output 'doc/dead_time.png'
set ylabel 'time (us)'
set key top left
plot for [corner in corners] sprintf('%s/corners/spec/dead_time/%s/dead_time.dat', runs, corner) \
    skip 1 using 1:($4/1000) with linespoints lw 2 title corner.' dead', \
    for [corner in corners] sprintf('%s/corners/spec/dead_time/%s/dead_time.dat', runs, corner) \
    skip 1 using 1:($3/1000) with lines dt 2 lw 1 title corner.' over threshold'
