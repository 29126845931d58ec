a stage deck that includes a file of another project
.include ../../other/models.lib
.ic v(ready)=0
.control
op
.endc
.end
