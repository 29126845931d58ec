if (!exists("height")) height = 400
set terminal pngcairo size 640, height font ",9" linewidth 1.2
set output out
set encoding utf8
set termoption noenhanced
set grid lc rgb "#dddddd"
set key noautotitle
set linetype 1 lc rgb "#1f5fa8"
set linetype 2 lc rgb "#1a8a3a"
set linetype 3 lc rgb "#c0392b"
set linetype 4 lc rgb "#7d3c98"
set linetype 5 lc rgb "#b9770e"
