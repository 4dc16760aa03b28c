# ----------------------------------------------------------------------------
# channel_loss.gp  --  trace insertion loss plot from s21.txt
# ----------------------------------------------------------------------------
#
# gnuplot -e "data='DIR/s21.txt'; image='doc/plots/channel_loss.png'" bench/channel_loss.gp

if (!exists("data"))  data  = "s21.txt"
if (!exists("image")) image = "channel_loss.png"

# ============================================================================
# Page
# ============================================================================

set terminal pngcairo size 800,500 font ",11"
set output image

set title "Differential insertion loss, schematic channel model (bench channel)"
set xlabel "Frequency (GHz)"
set ylabel "|S21| (dB)"
set xrange [0:20]
set yrange [-12:0]
set grid
set key top right

# ============================================================================
# Curves
# ============================================================================

# Nyquist marker at 8 GHz
set arrow from 8, graph 0 to 8, graph 1 nohead dashtype 2 linecolor rgb "gray40"
set label "8 GHz" at 8.2, graph 0.93 textcolor rgb "gray40"

magnitude_db(re, im) = 10*log10(re**2 + im**2)

plot data using ($1/1e9):(magnitude_db($2, $3)) with lines linewidth 2 \
     linecolor rgb "#1f4e9a" title "20 mm trace, 100 ohm ports"
