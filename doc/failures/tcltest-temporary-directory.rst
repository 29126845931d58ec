tcltest's temporary folder
==========================

tcltest's ``temporaryDirectory`` defaults to the working directory, so a
first run of the model bench's tests wrote its scratch folder into the
checkout. The test sets its own folder under ``$TMPDIR``.
