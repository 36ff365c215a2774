import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import hold_macro  # noqa: E402
from measure_macro import initial_dout  # noqa: E402


def unmoved_reads(reads, masks, start):
    """Indexes of reads that leave a checked dout bit where the previous read put it."""
    found = []
    dout = start
    for index, (access, mask) in enumerate(zip(reads, masks)):
        if (access.data ^ dout) & mask != mask:
            found.append(index)
        dout = access.data
    return found


def test_every_retention_read_moves_its_checked_bits():
    writes, reads = hold_macro.retention_schedule()
    start = initial_dout(writes + reads)
    assert unmoved_reads(reads, hold_macro.read_masks(reads), start) == []


def test_word_0_read_after_word_14_is_caught():
    writes, reads = hold_macro.retention_schedule()
    reordered = [reads[1], reads[0], reads[2]]
    start = initial_dout(writes + reordered)
    assert unmoved_reads(reordered, hold_macro.read_masks(reordered), start) == [2]
