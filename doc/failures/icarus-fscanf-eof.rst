Icarus fscanf at the end of a file
==================================

Icarus 13's ``$fscanf`` returns 0, not -1, at the end of a file that ends
in a newline. The model's testbench stops reading its stimulus on 0 as
well as on -1.
