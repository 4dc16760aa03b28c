# ----------------------------------------------------------------------------
# bathtub.gp  --  model error rate against sampling phase
# ----------------------------------------------------------------------------
#
# gnuplot -e "folder='RUN'; run='bench model, tt'; stem='doc/plots/model_tt'" bench/bathtub.gp

if (!exists("folder")) folder = "."
if (!exists("run"))    run    = "model"
if (!exists("stem"))   stem   = "model"

table = folder . "/bathtub.txt"
edges = folder . "/bathtub_edges.txt"

# ============================================================================
# Narrowest opening at 1e-12
# ============================================================================

stats edges using 1 nooutput
left = STATS_min
stats edges using 2 nooutput
right = STATS_min
stats edges using 3 nooutput
width = STATS_min
stats edges using 4 nooutput
noise = STATS_min
stats edges using 5 nooutput
jitter = STATS_min

# ============================================================================
# Bathtub
# ============================================================================

set terminal png size 640,480
set output stem . "_bathtub.png"
set title sprintf("Bathtub, model (%s)\nnoise %.2f mV rms, jitter %.2f ps rms", run, noise, jitter)
set grid
set xlabel "Sampling phase from the trained phase (UI)"
set ylabel "Slicer errors a symbol"
set xrange [-0.5:0.5]
set logscale y
set yrange [1e-30:1]
set format y "10^{%L}"
set key below maxrows 3 width -1
set arrow 1 from left, 1e-12 to right, 1e-12 heads size 0.015,20 linewidth 2 linecolor rgb "black" front
set label 1 sprintf("%.2f UI at 1e-12", width) at 0, 1e-15 center front
plot 1e-12 with lines dashtype 2 linecolor rgb "black" title "1e-12", \
     table using 1:3 with lines linewidth 2 linecolor 1 title "even lower", \
     ""    using 1:4 with lines linewidth 2 linecolor 2 title "even middle", \
     ""    using 1:5 with lines linewidth 2 linecolor 3 title "even upper", \
     ""    using 1:6 with lines linewidth 1 dashtype 2 linecolor 1 title "odd lower", \
     ""    using 1:7 with lines linewidth 1 dashtype 2 linecolor 2 title "odd middle", \
     ""    using 1:8 with lines linewidth 1 dashtype 2 linecolor 3 title "odd upper"
