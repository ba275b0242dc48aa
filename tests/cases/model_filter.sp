* Test input for tests/test_modelfit.py: a loop_filter with known elements
.subckt loop_filter vdd vss vctrl vtune nz preset1 preset0 ib_pre
R1      vctrl  nz     {5.6k*res_scale}
C1      nz     vss    {68p*cap_scale}
C2      vctrl  vss    {1.4p*cap_scale}
R3      vctrl  vtune  {20k*res_scale}
C3      vtune  vss    {0.66p*cap_scale}
Rtop    vdd    np     {20k*res_scale}
.ends loop_filter
