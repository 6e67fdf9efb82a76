regulation loop phase margin
* =============================================================================
* loop.sp                   regulation loop gain, probe at FB
* =============================================================================
.include dut.sp
.include fixture.sp
.include active.sp
.param iload=1m
.param handover=0

* hand-over case: group 7 of ret_pass on, its current taken by a load of
* its own, so that the pass carries the divider and iload alone
.param rcode={handover ? 128 : 0}
.csparam handover = {handover}

* supply, load and test load off
VIN    VIN     0       {vdd}
RLOAD  VOUT    0       {target / iload}
VTLN0  TLN0    0       {vdd}
VTLN1  TLN1    0       {vdd}

* loop broken at FB, divider side drives
XDUT   VIN 0 VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+      CLK EN HOLD RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 CMP
+      PROBE_DRIVE PROBE_SENSE CLAMP CLAMP EQ EQ SERVO SERVO maglo_open

* copy of ret_pass at the code, held at VOUT, whose current sets IHAND
*   IHAND starts above any corner's group current, so the analog loop
*   regulates while the copy is read, and two passes settle it.
XRCOPY RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 VIN RCOPY ret_pass
ERCOPY RCOPY   0       VOUT    0       1
IHAND  VOUT    0       {handover ? 1m : 0}

.control
if handover
  op
  let iret = i(ercopy)
  alter @ihand[dc] = iret
  op
  let iret = i(ercopy)
  alter @ihand[dc] = iret
  let iret_ua = iret * 1e6
  echo "ret_pass_ua = $&iret_ua"
end
.endc

.include stability.sp
.end
