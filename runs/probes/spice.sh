#!/bin/sh
# ----------------------------------------------------------------
# spice.sh
# Runs a probe deck in batch ngspice
# ----------------------------------------------------------------
# The deck names the kit as @PDK_ROOT@, which is replaced here so that
# no machine path is kept in the repository. Further NAME=VALUE arguments
# replace @NAME@. The run happens in a scratch folder that is removed
# afterwards, so no waveform or log stays behind.
set -eu

deck=$(realpath "$1")
shift
root=$(cd "$(dirname "$0")/../.." && pwd)
PDK_ROOT=${PDK_ROOT:-$(cd "$root" && python3 -m wakref.kit)}
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

sed "s|@PDK_ROOT@|$PDK_ROOT|g" "$deck" > "$scratch/deck.sp"
for pair in "$@"; do
  sed -i "s|@${pair%%=*}@|${pair#*=}|g" "$scratch/deck.sp"
done
cat > "$scratch/.spiceinit" <<INIT
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
INIT

cd "$scratch"
ngspice -b deck.sp
