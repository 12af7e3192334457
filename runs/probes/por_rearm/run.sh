#!/bin/sh
# ----------------------------------------------------------------
# run.sh
# RC power-on probe at three corners
# ----------------------------------------------------------------
set -eu
here=$(dirname "$(realpath "$0")")

printf '%-6s %5s %6s %15s %9s %14s %10s %8s\n' \
  corner temp dip_v cap_ramp_end_v first_us cap_dip_end_v second_us q_final
for setting in "tt 27" "ff 80" "ss -20"; do
  set -- $setting
  "$here/../spice.sh" "$here/rc_por.sp" CORNER="$1" TEMP="$2" 2>&1 | awk -v corner="$1" -v temp="$2" '
    function flush() {
      if (dip != "")
        printf "%-6s %5s %6s %15.3f %9.2f %14.3f %10s %8.2f\n",
          corner, temp, dip, cap_ramp_end, width_first * 1e6, cap_dip, second, q_final
    }
    $1 == "dip"          { flush(); dip = $2; second = "none" }
    $1 == "cap_ramp_end" { cap_ramp_end = $3 }
    $1 == "width_first"  { width_first = $3 }
    $1 == "cap_dip_end"  { cap_dip = $3 }
    $1 == "width_second" { second = sprintf("%.2f", $3 * 1e6) }
    $1 == "q_final"      { q_final = $3 }
    END                  { flush() }'
done
