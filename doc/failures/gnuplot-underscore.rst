Corner names as subscripts in gnuplot
=====================================

gnuplot's enhanced text turns the underscore of slow_cold and fast_hot into
a subscript. The plots set ``termoption noenhanced``.
