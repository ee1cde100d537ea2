# Loaded by the draw.gp that sisamp::plot::draw writes; every variable not
# set here comes from there.

limit_style = 'nohead dashtype 2 linewidth 1.5 linecolor rgb "#404040"'

set grid linecolor rgb '#d0d0d0'
set key outside right top vertical Left reverse samplen 1 spacing 1.3
set ylabel 'supply current, worst corner (uA)'
set yrange [current_low:current_high]
set ytics nomirror
set xtics nomirror
set border 3

# noise against supply current
set title 'Sweep candidates: input-referred noise against supply current'
set xlabel 'input-referred noise, worst corner (uVrms)'
set xrange [noise_low:noise_high]
set arrow 1 from first noise_max, graph 0 to first noise_max, graph 1 @limit_style back
set arrow 2 from graph 0, first current_max to graph 1, first current_max @limit_style back
set label 1 noise_label at first noise_max, graph 0.97 left offset character 0.6, character 0 front
set label 3 current_label at graph 0.99, first current_max right offset character 0, character 0.8 front
set label 2 winner_title at first winner_noise, first winner_current left offset character 2.4, character 0 front

set terminal pngcairo size 1050,600 noenhanced font 'sans,11'
set output feasible_regions_png
plot for [i=1:|layer_file|] layer_file[i] using 1:2 with points pointtype layer_type[i] \
    pointsize layer_size[i] linewidth layer_width[i] linecolor rgb layer_colour[i] title layer_title[i]
set terminal svg size 1050,600 noenhanced font 'sans,12'
set output feasible_regions_svg
replot
unset output

# f_H against supply current
unset arrow
unset label
set title 'Sweep candidates: upper cutoff against supply current'
set xlabel 'f_H at its binding corner (kHz)'
set xrange [f_high_low:f_high_high]
set arrow 1 from first f_high_edge, graph 0 to first f_high_edge, graph 1 @limit_style back
set arrow 2 from graph 0, first current_max to graph 1, first current_max @limit_style back
set label 1 f_high_label at first f_high_edge, graph 0.97 left offset character 0.6, character 0 front
set label 3 current_label at graph 0.99, first current_max right offset character 0, character 0.8 front
set label 2 winner_title at first winner_f_high, first winner_current left offset character 2.4, character 0 front

set terminal pngcairo size 1050,600 noenhanced font 'sans,11'
set output f_high_current_png
plot for [i=1:|layer_file|] layer_file[i] using 3:2 with points pointtype layer_type[i] \
    pointsize layer_size[i] linewidth layer_width[i] linecolor rgb layer_colour[i] title layer_title[i]
set terminal svg size 1050,600 noenhanced font 'sans,12'
set output f_high_current_svg
replot
unset output
