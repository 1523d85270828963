Flow's Verilog reader stopped on the controller
===============================================

What failed
  The first run of the flow stopped in synthesis with "syntax error, unexpected
  TOK_ID" at line 33 of rtl/controller.sv, the return statement of the function
  dem_state. Nothing after synthesis ran.

Cause
  The flow reads the RTL with Yosys's own Verilog reader unless told otherwise,
  and that reader did not take the function as written. The RTL is valid
  SystemVerilog and runs in Icarus and in the co-simulated chain.

Fix
  flow/config.mk sets SYNTH_HDL_FRONTEND to slang, so the flow reads the RTL with
  the slang reader built into Yosys. The RTL is unchanged.
