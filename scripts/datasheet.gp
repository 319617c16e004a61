# ----------------------------------------------------------------------------
# datasheet.gp    model spectra and SNDR sweeps for the datasheet
# ----------------------------------------------------------------------------
#
# gnuplot -e "spectrum_audio='...'; spectrum_listening='...'; sweep_audio='...';
#             sweep_listening='...'; doc='...'" datasheet.gp

# Paths
# The Makefile passes every data file and the picture folder with -e.
do for [name in "spectrum_audio spectrum_listening sweep_audio sweep_listening doc"] {
    if (!exists(name)) {
        print sprintf("datasheet.gp: %s is not set", name)
        exit status 1
    }
}

# Modes
array mode[2]     = ["audio", "listening"]
array picture[2]  = ["spectrum_audio.png", "spectrum_listen.png"]
array spectrum[2] = [spectrum_audio, spectrum_listening]
array sweep[2]    = [sweep_audio, sweep_listening]
array fs[2]       = [10.24e6, 2.56e6]
array band[2]     = [20e3, 4e3]
clocks = 65536
levels = 21

# Style
set terminal pngcairo size 640,400 font "DejaVu Sans,10" noenhanced
set border 3 lw 1
set tics nomirror out scale 0.6
set grid xtics ytics lc rgb "#d8d8d8" lw 1 dt 1
set style line 1 lc rgb "#1f4e9c" lw 1.2 pt 7 ps 0.6
set style line 2 lc rgb "#c0392b" lw 1.2 pt 5 ps 0.6
set style line 3 lc rgb "#555555" lw 1 dt 2

# ---------------------------------------------------------------- inputs ---
# A plot of several files only warns about a missing one, so every file is
# counted first, and each spectrum must end at its own mode's fs/2. stats
# on a missing file also just warns and leaves the last figures standing,
# so they are cleared before each count.
do for [k = 1:2] {
    undefine STATS_*
    stats spectrum[k] using 1:2 nooutput
    if (!exists("STATS_records")) {
        print sprintf("datasheet.gp: %s: no data", spectrum[k])
        exit status 1
    }
    if (STATS_records != clocks / 2 || abs(STATS_max_x / (fs[k] / 2) - 1) > 1e-5) {
        print sprintf("datasheet.gp: %s: %d bins up to %g Hz, expected %d up to %g Hz", \
            spectrum[k], STATS_records, STATS_max_x, clocks / 2, fs[k] / 2)
        exit status 1
    }
    undefine STATS_*
    stats sweep[k] using 1:2 nooutput
    if (!exists("STATS_records")) {
        print sprintf("datasheet.gp: %s: no data", sweep[k])
        exit status 1
    }
    if (STATS_records != levels) {
        print sprintf("datasheet.gp: %s: %d levels, expected %d", sweep[k], STATS_records, levels)
        exit status 1
    }
}

# -------------------------------------------------------------- spectra ---
set logscale x 10
set format x "%.0s%c"
set mxtics 10
set xlabel "Frequency (Hz)"
set ylabel "Output level (dBFS)"
set yrange [-160:0]
set ytics 20
unset key

do for [k = 1:2] {
    set output doc . "/" . picture[k]
    set title sprintf("Output spectrum, %s mode (model, tt)", mode[k])
    set xrange [fs[k] / clocks : fs[k] / 2]
    unset arrow
    unset label
    set arrow 1 from band[k], graph 0 to band[k], graph 1 nohead ls 3
    set label 1 sprintf(" band edge %g kHz", band[k] / 1e3) at band[k], graph 0.95 left tc rgb "#555555"
    plot spectrum[k] using 1:2 with lines ls 1
}

# ----------------------------------------------------------------- sweep ---
unset logscale x
unset arrow
unset label
set format x "%g"
set mxtics default
set output doc . "/sndr_sweep.png"
set title "SNDR against input level (model, tt)"
set xlabel "Input level (dBFS)"
set ylabel "SNDR (dB)"
set xrange [-100:0]
set yrange [-10:100]
set xtics 10
set ytics 10
set key top left box opaque Left reverse

plot sweep[1] using 1:2 with linespoints ls 1 title "audio, 20 kHz band", \
     sweep[2] using 1:2 with linespoints ls 2 title "listening, 4 kHz band"

unset output
