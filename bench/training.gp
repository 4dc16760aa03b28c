# ----------------------------------------------------------------------------
# training.gp  --  training trace and horizontal scan from the model bench
# ----------------------------------------------------------------------------
#
# gnuplot -e "folder='RUN'; run='model, tt'; stem='doc/plots/model_tt'" bench/training.gp

if (!exists("folder")) folder = "."
if (!exists("run"))    run    = "model"
if (!exists("stem"))   stem   = "model"

set grid

# ============================================================================
# Training from reset
# ============================================================================

# columns: word state gain_code level0..3 thr_e0 thr_e1 thr_e2 thr_o0 thr_o1 thr_o2 thr_err
set terminal png size 640,640
set output stem . "_training.png"
set multiplot layout 2,1 title "Training at 300 mVppd, model (bench " . run . ")"
set xlabel "Word clocks from reset"
set ylabel "DAC code"
set yrange [0:255]
set key outside right
plot folder . "/training_trace.txt" using 1:4  with lines title "level 0", \
     ''                             using 1:5  with lines title "level 1", \
     ''                             using 1:6  with lines title "level 2", \
     ''                             using 1:7  with lines title "level 3", \
     ''                             using 1:8  with lines dashtype 2 title "thr e0", \
     ''                             using 1:9  with lines dashtype 2 title "thr e1", \
     ''                             using 1:10 with lines dashtype 2 title "thr e2"
set ylabel "Gain code, state x 10"
set yrange [0:70]
plot folder . "/training_trace.txt" using 1:3 with lines title "gain code", \
     ''                             using 1:($2 * 10) with steps title "state"
unset multiplot

# ============================================================================
# Horizontal scan
# ============================================================================

set terminal png size 640,400
set output stem . "_scan.png"
set title "Horizontal scan, even bank, model (bench " . run . ")"
set xlabel "Bench clock crossing after the start of symbol 0 (ps)"
set ylabel "Vertical opening (mV)"
set autoscale x
set yrange [0:*]
set key bottom center
plot folder . "/horizontal_scan.txt" using 1:2 with lines title "lower", \
     ''                              using 1:3 with lines title "middle", \
     ''                              using 1:4 with lines title "upper"
