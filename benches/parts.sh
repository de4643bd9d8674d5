# start of a command bench that runs ngspice decks of its own: sourced from the project's root,
# it checks signoff's variables, enters the run folder and writes the ngspice start-up file
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_DIR:?run under signoff}"
: "${SIGNOFF_HEADER:?run under signoff}"
: "${SIGNOFF_NETLIST:?run under signoff}"

cd "$SIGNOFF_DIR"
source "$root/benches/ngspice.sh"
write_spiceinit
