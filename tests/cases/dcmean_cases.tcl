# ----------------------------------------------------------------------------
# dcmean_cases.tcl    bit patterns with known means for dcmean.tcl
# ----------------------------------------------------------------------------

# name, bit of clock k as an expression of k, expected mean over 33 to 288
set dcmean_cases {
    half        {$k % 4 == 0 ? -1 : 1}                    0.5
    low         {$k % 256 < 70 ? -1 : 1}                  0.453125
    high        {$k % 256 < 58 ? -1 : 1}                  0.546875
    quarter     {$k % 8 < 3 ? -1 : 1}                     0.25
    all_high    {1}                                       1.0
    all_low     {-1}                                      -1.0
    window      {$k < 33 || $k > 288 ? -1 : 1}            1.0
}
