# ----------------------------------------------------------------------------
# eye_scan.gp  --  samples against error slicer code, upper eye
# ----------------------------------------------------------------------------
#
# gnuplot -e "table='doc/eye_scan_tt.txt'; run='eye_scan, tt'; stem='doc/plots/eye_scan_tt'" bench/eye_scan.gp

if (!exists("table")) table = "eye_scan.txt"
if (!exists("run"))   run   = "eye_scan"
if (!exists("stem"))  stem  = "eye_scan"

# columns: code threshold_mv level2_above level2_samples_above level2_samples
#          level3_below level3_samples_below level3_samples ...
set terminal png size 640,400 noenhanced
set output stem . ".png"
set title "Eye scan, upper eye, even bank, schematic (bench " . run . ")"
set grid
set xlabel "Error slicer code"
set ylabel "Samples in the window"
set yrange [0:*]
set key at graph 0.5, 0.7 center
plot table using 1:4 with linespoints pointtype 7 title "level 2 above the error slicer", \
     ''    using 1:7 with linespoints pointtype 5 title "level 3 below the error slicer", \
     ''    using 1:5 with lines title "level 2 samples, all", \
     ''    using 1:8 with lines title "level 3 samples, all"
