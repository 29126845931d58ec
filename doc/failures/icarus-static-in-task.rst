Static variable in an automatic task
====================================

Icarus 13 stops with "Overriding the default variable lifetime is not yet
supported" on a ``static`` declaration inside an automatic task. The
correlator bench declares that array in the module and assigns it in the
task body instead.
