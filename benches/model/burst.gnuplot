# Called by make burst with waves (wrdata of the replay: time, port_dbm, time, code, time, vstore)
# and corner set.
set terminal pngcairo size 1000,600 font ",10"
set output "doc/burst.png"
set multiplot layout 2,1 title sprintf("Burst replay on the envelope model, %s", corner)
set xlabel "time (us)"
set ylabel "port power (dBm)"
set yrange [10:14]
set grid
plot waves using ($1*1e6):2 with lines title "port power", 12 with lines dashtype 2 title "12 dBm"
set ylabel "code"
set yrange [-0.5:7.5]
set y2label "vstore (V)"
set y2range [1.9:2.7]
set y2tics
set ytics nomirror
plot waves using ($1*1e6):4 with steps title "code", waves using ($1*1e6):6 axes x1y2 with lines title "vstore"
unset multiplot
