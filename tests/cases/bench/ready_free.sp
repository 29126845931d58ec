a stage deck that leaves READY free for its settling run
.include ../cells/dw_ota.spice
.control
op
.endc
.end
