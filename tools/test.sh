#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
source tools/setup.sh
echo "== signoff/pending"
cat signoff/pending
[ -s signoff/pending ] || echo "(signoff/pending is empty: no row, cell or fault is pending)"
make test
