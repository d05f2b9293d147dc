# sourced by tools/demo.sh and tools/test.sh: the packages and settings that every run needs

# debian packages of the build and the measurement scripts
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq --no-install-recommends make patch python3 python3-numpy >/dev/null

# xschem and verilator write below HOME, which may be empty or unset
if [ -z "${HOME:-}" ] || [ ! -w "${HOME}" ]; then
  export HOME="$(mktemp -d)"
fi

# the layout rule scripts read GDS through the klayout module
python3 -c 'import klayout.db' 2>/dev/null || python3 -m pip install -q klayout

# tools of the workplace, which no package provides here
for tool in signoff ngspice xschem verilator yosys iverilog magic netgen klayout; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
