*------------------------------------------------------------------------------
* tomtit_rail.sp  regulator top level with calibration logic
*------------------------------------------------------------------------------
* sar_cal is the logic's gate netlist, made by make under build/.
.subckt tomtit_rail vin vaon vss vref clk en vout ready trim4 trim3 trim2 trim1 trim0
xcore  vin vaon vss vref vout en cal eq strobe ssrel trim4 trim3 trim2 trim1 trim0
+      cmp bias_ok pg pg vfb vfb ldo_core
xlogic clk en bias_ok cmp cal eq strobe ssrel ready trim4 trim3 trim2 trim1 trim0
+      vaon vss sar_cal
.ends tomtit_rail
