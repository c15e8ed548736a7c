#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_afe_benches.sh    afe benches on circuits of known answer
# ----------------------------------------------------------------------------
set -eu

source "$(dirname "$0")/bench_harness.sh"
cases=tests/cases/afe_benches
loop=benches/loop.sp
range=benches/range.sp
offset=benches/offset.sp
supply=benches/supply.sp
startup=benches/startup.sp
ota_loop=benches/ota_loop.sp
ota_op=benches/ota_op.sp
ota_range=benches/ota_range.sp

# range.sp indents its print lines, inside an if block
print_line='^[[:space:]]*print '

# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

# hand figures in each file; ugf within 0.1 %
expect_rows "$loop" dc_gain_db ugf_mhz pm_deg <<'ROWS'
#                           dc_gain_db      ugf_mhz         pm_deg
loop_one_pole.spice         60.00   0.01    10.00   0.01    90.06   0.05
loop_two_pole.spice         66.00   0.01    7.848   0.008   51.91   0.05
loop_three_pole.spice       66.00   0.01    12.549  0.013   -76.33  0.05
# the gain at 10 Hz, not at DC
loop_pole_10hz.spice        116.99  0.01    10.00   0.01    90.00   0.05
loop_below_unity.spice      -6.02   0.01    0       0.001   0       0.001
ROWS

# the same figures on the bare OTA, whose gain in the first case follows
# the current into IBIAS, and the phase at twice the ugf, -atan(2 ugf / p1)
# - atan(2 ugf / p2)
expect_rows "$ota_loop" dc_gain_db ugf_mhz pm_deg phase_2ugf_deg <<'ROWS'
#                           dc_gain_db      ugf_mhz         pm_deg          phase_2ugf_deg
ota_loop_one_pole.spice     60.00   0.01    10.00   0.01    90.06   0.05    -89.97  0.05
ota_loop_two_pole.spice     66.00   0.01    7.848   0.008   51.91   0.05    -147.48 0.05
# no crossing, and twice the ugf beyond the sweep
ota_loop_below_unity.spice  -6.02   0.01    0       0.001   0       0.001   0       0.001
ota_loop_ugf_600m.spice     60.00   0.01    600.0   0.6     90.06   0.05    0       0.001
ROWS

# ----------------------------------------------------------------------------
# Range
# ----------------------------------------------------------------------------

expect_rows "$range" out_low_v out_high_v <<'ROWS'
#                           out_low_v       out_high_v
range_0p30_3p00.spice       0.300   0.005   3.000   0.005
range_0p235_2p905.spice     0.235   0.005   2.905   0.005
# DC slopes that put the first probe inside and outside an edge
range_slope_inside.spice    0.300   0.005   3.000   0.005
range_slope_outside.spice   0.300   0.005   3.000   0.005
# sweep ends where there is no edge
range_low_0p40.spice        0.400   0.005   3.25    0.0001
range_flat.spice            0.05    0.0001  3.25    0.0001
ROWS

# the same edges on the bare OTA
expect_rows "$ota_range" out_low_v out_high_v <<'ROWS'
ota_range_0p30_3p00.spice   0.300   0.005   3.000   0.005
ROWS

# ----------------------------------------------------------------------------
# Offset and supply
# ----------------------------------------------------------------------------

expect_rows "$offset" vos_mv <<'ROWS'
offset_plus_1p5m.spice      1.5     0.01
offset_minus_1p5m.spice     -1.5    0.01
# 9 mA from the supply, under the bound that voids a run
offset_9ma.spice            1.5     0.01
ROWS

expect_rows "$supply" idd_ua <<'ROWS'
supply_161u.spice           161     0.01
ROWS

# the bare OTA: its VDD pin alone, the offset, IBIAS and the open-loop levels
expect_rows "$ota_op" idd_ua vos_mv vbias_v out_max_v out_min_v <<'ROWS'
#                           idd_ua          vos_mv          vbias_v         out_max_v       out_min_v
ota_op_81u.spice            81      0.001   1.5     0.001   0.7     0.0001  3.1     0.0001  0.2     0.0001
# the bench's 10 uA returned through VDD counts against the current inside
ota_op_bias_from_vdd.spice  71      0.001   1.5     0.001   4.0     0.0001  3.1     0.0001  0.2     0.0001
ROWS

# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

expect_rows "$startup" iref_fast_ua iref_mid_ua iref_slow_ua held_start_ua iref_held_ua <<'ROWS'
#                           iref_fast_ua    iref_mid_ua     iref_slow_ua    held_start_ua   iref_held_ua
startup_starts.spice        10      0.01    10      0.01    10      0.01    0       0.01    10      0.01
startup_no_start.spice      0       0.01    0       0.01    0       0.01    0       0.01    0       0.01

# ramps started by their edge alone, each case a factor of 1.41 from the edge
startup_kick_0p71us.spice   0       0.01    0       0.01    0       0.01    0       0.01    0       0.01
startup_kick_1p41us.spice   10      0.01    0       0.01    0       0.01    0       0.01    0       0.01
startup_kick_71us.spice     10      0.01    0       0.01    0       0.01    0       0.01    0       0.01
startup_kick_141us.spice    10      0.01    10      0.01    0       0.01    0       0.01    0       0.01
startup_kick_7ms.spice      10      0.01    10      0.01    0       0.01    0       0.01    0       0.01
startup_kick_14ms.spice     10      0.01    10      0.01    10      0.01    0       0.01    0       0.01

# each gate line must be held
startup_leak_ngate.spice    0       0.01    0       0.01    0       0.01    0       0.01    0       0.01
startup_leak_pgate.spice    10      0.01    10      0.01    10      0.01    0       0.01    10      0.01

# 0.09 uA at the release is under the 0.1 uA limit, so the start is held
startup_release_0p09u.spice 10.09   0.01    10.09   0.01    10.09   0.01    0.09    0.001   10.09   0.01
ROWS

# an operating point that draws 11 mA voids the offset run, with the reason
expect_void "$offset" offset_false_point.spice '^offset: the operating point draws .* mA from the supply' vos_mv

# a reference that runs at the release voids the held start, with the reason
reason='^startup: the reference carried .* at release'
expect_void "$startup" startup_misnamed.spice      "$reason" held_start_ua iref_held_ua
expect_void "$startup" startup_release_0p11u.spice "$reason" held_start_ua iref_held_ua

# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

expect_no_figure "$loop"     "$cases/no_subcircuit.spice" dc_gain_db "ngspice"
expect_no_figure "$ota_loop" "$cases/no_subcircuit.spice" dc_gain_db "ngspice"
expect_no_figure "$range"    "$cases/no_subcircuit.spice" out_low_v  "ngspice"
expect_no_figure "$offset"   "$cases/no_subcircuit.spice" vos_mv     "ngspice"
expect_no_figure "$supply"   "$cases/no_subcircuit.spice" idd_ua     "ngspice"
expect_no_figure "$ota_op"   "$cases/no_subcircuit.spice" idd_ua     "ngspice"
expect_no_figure "$ota_range" "$cases/no_subcircuit.spice" out_low_v "ngspice"
expect_no_figure "$startup"  "$cases/no_subcircuit.spice" iref_fast_ua "ngspice"
expect_no_figure "$startup"  "$cases/startup_no_gate_lines.spice" iref_held_ua "ngspice"

# benches with their print lines taken out
expect_silent "$loop"     "$cases/loop_one_pole.spice"    pm_deg
expect_silent "$ota_loop" "$cases/ota_loop_one_pole.spice" pm_deg
expect_silent "$range"    "$cases/range_0p30_3p00.spice"  out_high_v
expect_silent "$offset"   "$cases/offset_plus_1p5m.spice" vos_mv
expect_silent "$supply"   "$cases/supply_161u.spice"      idd_ua
expect_silent "$ota_op"   "$cases/ota_op_81u.spice"       out_min_v
expect_silent "$ota_range" "$cases/ota_range_0p30_3p00.spice" out_high_v
expect_silent "$startup"  "$cases/startup_starts.spice"   iref_held_ua

# garbled figure lines, read without ngspice
check_unread ugf_mhz 'ugf_mhz = nan\n'                         unreadable
check_unread ugf_mhz 'ugf_mhz = inf\n'                         unreadable
check_unread ugf_mhz 'ugf_mhz = \n'                            unreadable
check_unread ugf_mhz 'ugf_mhz = 10.0 9.9\n'                    unreadable
check_unread ugf_mhz 'ugf_mhz = 1.0e+01,0.0e+00\n'             unreadable
check_unread ugf_mhz 'ugf_mhz = 1.0e+01\nugf_mhz = 1.0e+01\n'  "more than once"
check_unread ugf_mhz 'ugf = 1.0e+01\n'                         "no line"

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

verdict "afe bench checks" "afe benches"
