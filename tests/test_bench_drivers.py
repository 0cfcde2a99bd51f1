"""The offset bench drives SAE and iso through copies of the replica's own driver stages; the copies
must stay the replica's devices, with the bench's supply for vdd, ground for vss and the write
term of the isolation nands held high, as in a read."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STAGE = re.compile(r"^(xdrv1_f\d_[pn]|xdrv2_f\d_[pn]|xiso_in_[pn]|xiso_f\d_[pn]\d) ")
SAE_FINGERS = 2
ISO_FINGERS = 3
# replica node -> offset bench node
NODES = {"vdd": "vbench", "vss": "0", "wr_term_n": "vbench", "det_late": "det"} | {f"xiso_f{finger}_m0": f"iso_m{finger}" for finger in range(ISO_FINGERS)}


def stages(path, nodes=None):
    found = {}
    for line in (ROOT / path).read_text().splitlines():
        if STAGE.match(line):
            words = line.split()
            if nodes:
                words = [words[0]] + [nodes.get(word, word) for word in words[1:5]] + words[5:]
            found[words[0]] = words
    return found


def test_offset_bench_drivers_are_the_replicas():
    replica = stages("spice/ocarina_replica.sp", NODES)
    bench = stages("benches/offset.sp")
    assert len(replica) == SAE_FINGERS * 2 * 2 + 2 + 4 * ISO_FINGERS
    assert bench == replica
