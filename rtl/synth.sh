#!/usr/bin/env bash
# Synthesis of rakmono_logic to sky130_fd_sc_hd at the typical corner
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

if [ -z "${PDK_ROOT:-}" ]; then
    echo "synth.sh: PDK_ROOT is not set" >&2
    exit 1
fi
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
out=build/logic
mkdir -p "$out"
rm -f "$out/rakmono_logic.v" "$out/rakmono_logic.json" "$out/synth_stat.txt"

# abc hangs when TMPDIR points elsewhere
export TMPDIR=/tmp

yosys -q -l "$out/synth.log" -p "
    read_liberty -lib $liberty
    read_slang --top rakmono_logic rtl/rakmono_logic.sv
    hierarchy -check -top rakmono_logic

    # Equal lines (sel_dump[1] and sel_div[0], sel_out[14] and sel_div[15]) would share one
    # flip-flop behind a buffer. Each line keeps its own, so that all switch drivers see the
    # same clock-to-output delay. The two constant lines still become tie cells.
    proc
    opt_dff
    opt_clean
    setattr -set keep 1 t:\$adff
    synth -top rakmono_logic -flatten

    # Cell mapping, without the multi-supply and probe cells
    dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
    abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
    opt_clean -purge

    # Constants and port nets
    hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
    setundef -zero
    opt_clean -purge
    insbuf -buf sky130_fd_sc_hd__buf_2 A X
    opt_clean -purge

    check -assert
    tee -o $out/synth_stat.txt stat -liberty $liberty
    write_verilog -noattr -noexpr -nohex -nodec $out/rakmono_logic.v

    # The JSON netlist is read back from the Verilog, so that its cells and nets keep the
    # names of the netlist that the flow routes. The Liberty cells that it uses stay in it
    # as blackboxes, which give the directions of unconnected pins.
    design -reset
    read_liberty -lib $liberty
    read_verilog $out/rakmono_logic.v
    hierarchy -check -top rakmono_logic -purge_lib
    write_json $out/rakmono_logic.json
"
