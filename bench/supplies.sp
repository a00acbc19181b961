*----------------------------------------------------------------
* supplies.sp   supply and references of the testbenches
*----------------------------------------------------------------
* Every bench but loop, startup and trim runs at code 10000b.

* Supply
vdd    vdd     0  {vdd}

.include references.sp
