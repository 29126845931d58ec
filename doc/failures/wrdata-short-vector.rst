wrdata of a short vector
========================

ngspice's ``wrdata`` of a vector shorter than the plot's time axis (such as
``let trip = vector(32)`` in a transient plot) writes a row for every time
point and fills the rows past the vector's end with stray values. The
threshold bench writes the raw VTH and VREF waves instead, and the plot
script takes the mean of each code's slot over the bench's own window.
