# ----------------------------------------------------------------------------
# eye.gp  --  slicer-bus eye and opening against phase from the lane bench
# ----------------------------------------------------------------------------
#
# gnuplot -e "folder='RUN'; run='lane, tt'; stem='doc/plots/lane_tt'" bench/eye.gp

if (!exists("folder")) folder = "."
if (!exists("run"))    run    = "lane"
if (!exists("stem"))   stem   = "lane"

set terminal png size 640,400
set grid

# ============================================================================
# Eye diagram
# ============================================================================

set output stem . "_eye.png"
set title "Slicer-bus eye, schematic transistor lane (bench " . run . ")"
set xlabel "Time in two UI (ps)"
set ylabel "Differential bus (mV)"
set xrange [0:125]
plot folder . "/eye_folded.txt" using 1:2 with lines linewidth 0.5 linecolor rgb "#1f4e9a" notitle

# ============================================================================
# Opening against sampling phase
# ============================================================================

set output stem . "_margin.png"
set title "Eye opening against sampling phase, schematic transistor lane (bench " . run . ")"
set xlabel "Sampling phase from the start of the UI (ps)"
set ylabel "Vertical opening (mV)"
set autoscale x
set yrange [0:*]
set key top right
plot folder . "/eye_opening.txt" using 1:2 with lines linewidth 2 title "lower eye", \
     ""                          using 1:3 with lines linewidth 2 title "middle eye", \
     ""                          using 1:4 with lines linewidth 2 title "upper eye"
