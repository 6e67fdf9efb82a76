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
+ FB_DIV FB_EA CLAMP_SENSE CLAMP_DRIVE EQ_SENSE EQ_DRIVE SERVO_AMP SERVO_GATE
XBIAS  IBIAS PB PC NC IWIN ITL VIN VSS                          bias
XEA    FB_EA VREF GATE VOUT IBIAS PB PC NC SERVO_AMP SERVO_GATE VIN VSS
+                                                               ea
XPASS  GATE VIN VOUT RD                                         pass
XSENSE RD VOUT SNS EQ_SENSE CLAMP_SENSE IBIAS PB PC VIN VSS     limit_sense
XCLAMP RD EQ_DRIVE SNS CLAMP_DRIVE GATE VIN VSS                 limit_clamp
XDEC   TRIM0 TRIM1 TRIM2 RANGE
+      SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+      SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15
+      RSEL RSELN VIN VSS                                       trim_decode
XDIV   VOUT FB_DIV WLO WHI
+      SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+      SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15
+      RSEL RSELN VIN VSS                                       divider
XWIN   WLO WHI VREF IWIN UV OV VIN VSS                          window
XLOAD  VOUT TL0 TL1 ITL VIN VSS                                 testload
XCOUT  VOUT VSS                                                 cout
.ends

* -----------------------------------------------------------------------------
* maglo
* -----------------------------------------------------------------------------
.subckt maglo VIN VSS VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
XCORE  VIN VSS VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+      FB FB CLAMP CLAMP EQ EQ SERVO SERVO                       maglo_open
.ends
