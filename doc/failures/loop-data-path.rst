Loop bench data in the checkout
===============================

``bench/settled_op.tcl`` runs ngspice from the project's root, so a
relative ``wrdata`` path in the loop deck would write into the checkout.
The deck writes to ``$SIGNOFF_DIR/loop.data``, which ngspice expands from
the environment because no variable of that name is set in the deck.
