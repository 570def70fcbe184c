#!/usr/bin/env bash
# corner crossings outside CI: benches/crossings.sh [ss_cold ff_hot ff_wcs ss_bcs ...]
# benches/crossings.sh --config writes the crossed corners' configuration alone (make fits)
set -u -o pipefail
cd "$(dirname "$0")/.."
OUT=build/crossings
mkdir -p "$OUT"

# crossed passives: the devices' own supply and temperature, the other passives
cat > "$OUT/crossings.toml" <<'TOML'
# made by benches/crossings.sh: the sign-off configuration and two crossed corners
include = "signoff/txclk.toml"
name = "txclk-crossings"

[[corner]]
name = "ff_wcs"
process = "ff"
vdd = 1.26
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 1.14
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"
TOML
[ "${1:-}" = --config ] && exit 0

# block: its shortest bench (mux and div at N = 12, the fastest loop clock)
BENCHES=${BENCHES:-"bias vtoi vco pfden cp divratio mux"}
CASES=${*:-ss_cold ff_hot ff_wcs ss_bcs}

status=0
rows=()
for case in $CASES; do
  case $case in
    ss_cold) args=(signoff/txclk.toml --corner ss --at temp=-40) ;;
    ff_hot)  args=(signoff/txclk.toml --corner ff --at temp=125 --at vdd=1.14) ;;
    ff_wcs)  args=("$OUT/crossings.toml" --corner ff_wcs) ;;
    ss_bcs)  args=("$OUT/crossings.toml" --corner ss_bcs) ;;
    *) echo "crossings: unknown case $case" >&2; exit 2 ;;
  esac
  mkdir -p "$OUT/$case"
  for bench in $BENCHES; do
    extra=()
    [ "$bench" = mux ] && extra=(--at ratio=12)
    log="$OUT/$case/$bench.log"
    # signoff sim exits non-zero when a row is missed: the rows in its output decide
    signoff sim "${args[0]}" "$bench" "${args[@]:1}" "${extra[@]}" -j "${JOBS:-2}" --samples 0 \
      --out "$OUT/$case/$bench" > "$log" 2>&1 < /dev/null
    rows_all=$(grep -c "^row " "$log")
    rows_met=$(grep -c "^row [^,]*, met " "$log")
    if [ "$rows_all" = 0 ]; then
      result="run failed"; status=1
    elif [ "$rows_met" = "$rows_all" ]; then
      result="met ($rows_all rows)"
    else
      result="not met: $(grep "^row " "$log" | grep -v "^row [^,]*, met " | sed 's/^row \([^,]*\),.*/\1/' | tr '\n' ' ')"
      status=1
    fi
    rows+=("| $case | $bench | $result | $log |")
  done
done
printf '%s\n' "${rows[@]}"
exit $status
