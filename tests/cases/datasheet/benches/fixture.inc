* fixture of the datasheet test case
XARRAY VDDA VBP VBC CS0 CS1
+ CS2 cs_array
XBIAS VDDA 0 IREF VBP VBC bias_gen
