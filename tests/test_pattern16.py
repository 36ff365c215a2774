import pattern16
from measure_macro import CHECKER, INVERSE


def test_every_write_flips_its_word():
    accesses = pattern16.schedule()
    for index, access in enumerate(accesses):
        if access.write:
            assert pattern16.words_before(accesses, index)[access.word] == access.data ^ 0xFFFF


def test_segments_start_from_the_words_left_before_them():
    accesses = pattern16.schedule()
    assert pattern16.words_before(accesses, 16)[15] == CHECKER
    assert pattern16.words_before(accesses, 16)[14] == INVERSE
    assert pattern16.words_before(accesses, 48)[15] == INVERSE


def test_every_read_moves_every_dout_bit():
    reads = [access for access in pattern16.schedule() if not access.write]
    for previous, current in zip(reads, reads[1:]):
        assert previous.data ^ current.data == 0xFFFF
