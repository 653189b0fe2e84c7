#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")/../.."
: "${PDK_ROOT:?PDK_ROOT is not set}"
deck=doc/probes/switch_drop.spice
out=doc/probes/runs/switch_drop.txt
work=$(mktemp -d)
trap 'rm -rf "$work" "$out.part"' EXIT
number='[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?'
figures=('v(s)-v(d)' 'v(dn)-v(sn)' '3e-6/@m.xm1.msky130_fd_pr__pfet_01v8[gds]' '3e-6/@m.xm2.msky130_fd_pr__nfet_01v8[gds]')

fail() { echo "run_switch_drop: $*" >&2; exit 1; }

# ONE .LIB AND ONE .TEMP LINE
[ "$(grep -c '^\.lib \$PDK_ROOT/sky130A/libs\.tech/combined/sky130\.lib\.spice [a-z]*$' "$deck")" = 1 ] \
    || fail "$deck holds no single .lib line under \$PDK_ROOT"
[ "$(grep -c '^\.temp ' "$deck")" = 1 ] || fail "$deck holds no single .temp line"

cp "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" "$work/.spiceinit"
echo "set num_threads=1" >> "$work/.spiceinit"

mkdir -p doc/probes/runs
version=$(ngspice -v 2>&1 | sed -n 's/^\*\* \(ngspice-[0-9]*\) .*/\1/p')
[ -n "$version" ] || fail "no ngspice version"
echo "Written by doc/probes/run_switch_drop.sh from $deck with $version" > "$out.part"

for corner in ss tt ff; do
    for temp in 0 85; do
        sed -e "s/^\(\.lib .*\) [a-z]*$/\1 $corner/" -e "s/^\.temp .*/.temp $temp/" "$deck" > "$work/switch_drop.spice"
        grep -q "^\.lib .* $corner$" "$work/switch_drop.spice" || fail "corner $corner not set"
        grep -q "^\.temp $temp$" "$work/switch_drop.spice" || fail "temperature $temp not set"
        log="$work/$corner.$temp.log"
        (cd "$work" && OMP_NUM_THREADS=1 ngspice -b switch_drop.spice > "$log" 2>&1) \
            || fail "ngspice failed at $corner, $temp C"
        grep -q "Compatibility modes selected: hs a" "$log" || fail "hsa mode not set at $corner, $temp C"
        if grep -i -E "error|warning|fatal|singular|not converge|abort" "$log" >&2; then
            fail "doubtful output at $corner, $temp C"
        fi
        printf '\nswitch_drop %s temp=%s\n' "$corner" "$temp" >> "$out.part"
        for name in "${figures[@]}"; do
            lines=$(grep -F "$name = " "$log" || true)
            [ "$(printf '%s\n' "$lines" | grep -c .)" = 1 ] || fail "not one line of $name at $corner, $temp C"
            value=${lines#"$name = "}
            [[ $value =~ ^$number$ ]] || fail "unreadable $name at $corner, $temp C: $lines"
            echo "$lines" >> "$out.part"
        done
    done
done
mv "$out.part" "$out"
cat "$out"
