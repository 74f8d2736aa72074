#!/bin/sh
# usage: bench/modes/run.sh CORNER DECK...   (CORNER is tt, slow or fast)
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice
corner=$1
shift

case $corner in
    tt)   process=tt; passives=typ; vdd=1.2;  temp=27 ;;
    slow) process=ss; passives=wcs; vdd=1.08; temp=0 ;;
    fast) process=ff; passives=bcs; vdd=1.32; temp=70 ;;
    *)    echo "unknown corner $corner" >&2; exit 2 ;;
esac

status=0
for deck in "$@"; do
    name=$(basename "$deck" .spice)
    work=$root/build/modes/$corner/$name
    rm -rf "$work"
    mkdir -p "$work" || exit 1

    {
        echo "set num_threads=1"
        echo "set ng_nomodcheck"
        echo "set norefvalue"
        echo "set numdgt=10"
        for model in mosvar psp103 psp103_nqs r3_cmc; do
            echo "osdi $models/osdi/$model.osdi"
        done
    } > "$work/.spiceinit"

    # d_cosim takes a short path, so the logic is linked into the run folder
    ln -s "$root/build/logic/cuatick_test.vvp" "$work/logic.vvp"

    {
        head -n 1 "$deck"
        echo ".lib $models/models/cornerMOSlv.lib mos_$process"
        echo ".lib $models/models/cornerRES.lib res_$passives"
        echo ".lib $models/models/cornerCAP.lib cap_$passives"
        echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        echo ".option seed=1 method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17"
        echo ".temp $temp"
        tail -n +2 "$deck" | sed -e "s|\.\./\.\./spice/|$root/spice/|" -e "s|\$ROOT/build/logic/cuatick_test.vvp|./logic.vvp|" \
            -e "s|^\.param vdd=.*|.param vdd=$vdd|"
    } > "$work/run.sp"

    ( cd "$work" && SPICE_USERINIT_DIR="$work" ngspice -b run.sp > run.log 2>&1 )
    if [ $? -ne 0 ] || grep -q -i -E "^error|timestep too small|failed" "$work/run.log"; then
        echo "$name $corner: the run failed, see $work/run.log"
        status=1
    fi
    grep -E "^[a-z0-9_]+ += " "$work/run.log" | sed "s/^/$name $corner: /"
done
exit $status
