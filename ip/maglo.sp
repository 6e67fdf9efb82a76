* =============================================================================
* maglo.sp                  Maglo regulator top level
* =============================================================================

* -----------------------------------------------------------------------------
* maglo_open, every loop split at a cell boundary
* -----------------------------------------------------------------------------
* FB_DIV to FB_EA is the regulation loop, CLAMP_SENSE to CLAMP_DRIVE the
* current-limit loop, EQ_SENSE to EQ_DRIVE the drain equaliser and
* SERVO_AMP to SERVO_GATE the ea's standing current servo.
.subckt maglo_open VIN VSS VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+ CLK EN HOLD RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 CMP
+ FB_DIV FB_EA CLAMP_SENSE CLAMP_DRIVE EQ_SENSE EQ_DRIVE SERVO_AMP SERVO_GATE
XBIAS  IBIAS PB PC NC IWIN ITL EN VIN VSS                       bias
XEA    FB_EA VREF GATE VOUT IBIAS PB PC NC SERVO_AMP SERVO_GATE EN HOLD VIN VSS
+                                                               ea
XPASS  GATE VIN VOUT RD                                         pass
XSENSE RD VOUT SNS EQ_SENSE CLAMP_SENSE IBIAS PB PC EN VIN VSS  limit_sense
XCLAMP RD EQ_DRIVE SNS CLAMP_DRIVE GATE VIN VSS                 limit_clamp
XDEC   TRIM0 TRIM1 TRIM2 RANGE
+      SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+      SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15
+      RSEL RSELN VIN VSS                                       trim_decode
XDIV   VOUT FB_DIV WLO WHI
+      SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+      SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15
+      RSEL RSELN VIN VSS                                       divider
XWIN   WLO WHI VREF IWIN UV OV EN VIN VSS                       window
XLOAD  VOUT TL0 TL1 ITL EN VIN VSS                              testload
XCOUT  VOUT VSS                                                 cout
XRET   RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 VIN VOUT                 ret_pass
XCMP   FB_DIV VREF CLK CMP VIN VSS                              ret_comparator
.ends

* -----------------------------------------------------------------------------
* maglo
* -----------------------------------------------------------------------------
.subckt maglo VIN VSS VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+ CLK EN HOLD RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 CMP
XCORE  VIN VSS VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+      CLK EN HOLD RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 CMP
+      FB FB CLAMP CLAMP EQ EQ SERVO SERVO                       maglo_open
.ends
