#!/usr/bin/env python3
# ------------------------------------------------------------------
# make_cases.py  Known-answer ngspice outputs for the tests
# ------------------------------------------------------------------
import pathlib
import subprocess
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent

# Series 30 ohm at port 1, shunt 100 ohm to ground, port 2.
TWO_PORT = """resistive two-port
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
rseries p1 mid 30
rshunt mid 0 100
rthrough mid p2 1e-3
.csparam Rbase=50
.control
sp lin 41 0.5e9 10.5e9
wrs2p {out}
.endc
.end
"""

# Matched 6.0206 dB pi pad (loss factor 4) between 50 ohm terminations.
PAD = """pi attenuator noise at {temp} C
.temp {temp}
vs src 0 dc 0 ac 1
rs src in 50
rshunt1 in 0 150
rseries in out 37.5
rshunt2 out 0 150
rload out 0 50 noisy=0
.control
noise v(out) vs lin 33 0.4e9 2.8e9
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata {out} inoise_spectrum onoise_spectrum
.endc
.end
"""

# The same pad driven from a noiseless S-parameter port, as in the sparam bench.
PAD_PORT = PAD.replace("vs src 0 dc 0 ac 1\nrs src in 50", "vs in 0 dc 0 ac 1 portnum 1 z0 50")


def run(deck, out):
    with tempfile.TemporaryDirectory() as work:
        path = pathlib.Path(work) / "case.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
        if result.returncode != 0 or not out.exists():
            sys.exit(f"make_cases: ngspice failed for {out.name}\n{result.stdout[-1500:]}")
    print(f"make_cases: wrote {out.name}")


def main():
    run(TWO_PORT.format(out=HERE / "resistive_two_port.s2p"), HERE / "resistive_two_port.s2p")
    run(PAD.format(temp=16.85, out=HERE / "pad_6db_290k.dat"), HERE / "pad_6db_290k.dat")
    run(PAD.format(temp=85, out=HERE / "pad_6db_358k.dat"), HERE / "pad_6db_358k.dat")
    run(PAD_PORT.format(temp=85, out=HERE / "pad_6db_port_358k.dat"), HERE / "pad_6db_port_358k.dat")


if __name__ == "__main__":
    main()
