# ----------------------------------------------------------------------------
# eye.gp  --  bank eyes and opening against phase from the lane bench
# ----------------------------------------------------------------------------
#
# gnuplot -e "folder='RUN'; run='lane, tt'; stem='doc/plots/lane_tt'" bench/eye.gp

if (!exists("folder")) folder = "."
if (!exists("run"))    run    = "lane"
if (!exists("stem"))   stem   = "lane"

set terminal png size 640,640
set grid

# ============================================================================
# Eye diagrams, one bank a panel
# ============================================================================

set output stem . "_eye.png"
set multiplot layout 2,1 title "Slicer-input eyes, schematic (bench " . run . ")"
set xlabel "Time in two UI (ps)"
set ylabel "Even buffer output (mV)"
set xrange [0:125]
set yrange [-250:250]
plot folder . "/eye_folded_even.txt" using 1:2 with lines linewidth 0.5 linecolor rgb "#1f4e9a" notitle
set ylabel "Odd buffer output (mV)"
plot folder . "/eye_folded_odd.txt" using 1:2 with lines linewidth 0.5 linecolor rgb "#9a3b1f" notitle
unset multiplot

# ============================================================================
# Opening against sampling phase
# ============================================================================

set terminal png size 640,400
set output stem . "_margin.png"
set title "Opening against sampling phase, schematic (bench " . run . ")"
set xlabel "Sampling phase from the start of the UI (ps)"
set ylabel "Vertical opening (mV)"
set autoscale x
set yrange [0:*]
set key bottom center maxrows 3 width -2
plot folder . "/eye_opening.txt" using 1:2 with lines linewidth 2 linecolor 1 title "even lower", \
     ""                          using 1:3 with lines linewidth 2 linecolor 2 title "even middle", \
     ""                          using 1:4 with lines linewidth 2 linecolor 3 title "even upper", \
     ""                          using 1:5 with lines linewidth 1 dashtype 2 linecolor 1 title "odd lower", \
     ""                          using 1:6 with lines linewidth 1 dashtype 2 linecolor 2 title "odd middle", \
     ""                          using 1:7 with lines linewidth 1 dashtype 2 linecolor 3 title "odd upper"
