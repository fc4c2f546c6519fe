* Frolt static trim
* Threshold pin values, set once at the typical corner.
.param vct_20msps=0.689
.param vct_40msps=0.662
