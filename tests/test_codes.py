import pytest

from writepath import codes


def test_joined_inverts_split_for_every_code():
    assert [codes.joined(*codes.split(code)) for code in range(256)] == list(range(256))


def test_select_word_inverts_for_every_code():
    assert [codes.code_of_word(codes.pins_word(code)) for code in range(256)] == list(range(256))


def test_select_word_changes_one_pin_at_each_boundary():
    for boundary in (63, 127, 191, 255):
        change = codes.pins_word(boundary) ^ codes.pins_word((boundary + 1) % 256)
        assert bin(change).count("1") == 1 and change >> 6


def test_quadrant_of_inverts_quadrant_bits():
    assert [codes.quadrant_of(codes.quadrant_bits(quad)) for quad in range(4)] == [0, 1, 2, 3]
    assert codes.quadrant_of((1, 1)) == 2 and codes.quadrant_of((0, 1)) == 3


@pytest.mark.parametrize("bits", [(2, 0), (1,), (0, 0, 1)])
def test_quadrant_of_rejects_garbled_bits(bits):
    with pytest.raises(ValueError):
        codes.quadrant_of(bits)


@pytest.mark.parametrize("word", [-1, 256, 3.0, True])
def test_code_of_word_rejects_garbled_word(word):
    with pytest.raises(ValueError):
        codes.code_of_word(word)


def bench_text(hold, walk):
    return "\n".join([*(f"hold {code} {word}" for code, word in enumerate(hold)),
                      *(f"walk {code} {word}" for code, word in enumerate(walk))])


def test_words_from_text_reads_both_paths():
    words = [codes.pins_word(code) for code in range(256)]
    assert codes.words_from_text(bench_text(words, words)) == tuple(words)


def test_words_from_text_fails_where_the_paths_differ():
    words = [codes.pins_word(code) for code in range(256)]
    other = list(words)
    other[70] ^= 1
    with pytest.raises(codes.CodeError, match="code 70"):
        codes.words_from_text(bench_text(words, other))


@pytest.mark.parametrize("edit", ["missing", "garbled", "twice", "range", "finish"])
def test_words_from_text_fails_on_a_missing_or_garbled_line(edit):
    lines = bench_text(range(256), range(256)).splitlines()
    if edit == "missing":
        del lines[10]
    elif edit == "garbled":
        lines[10] = "hold 10 x"
    elif edit == "twice":
        lines[11] = "hold 10 10"
    elif edit == "range":
        lines[10] = "hold 10 300"
    else:
        lines.append("tb/code_pins.sv:47: $finish called at 2051000 (1ps)")
    with pytest.raises(codes.CodeError):
        codes.words_from_text("\n".join(lines))


def test_logic_drives_the_interpolators_code_map():
    wrong = [code for code in range(256) if codes.selected(code) != code]
    assert wrong == []
    assert codes.driven(0) == codes.Pins(tap=63, quad=(0, 0))
    assert codes.driven(100) == codes.Pins(tap=36, quad=(1, 0))
    assert codes.driven(128) == codes.Pins(tap=63, quad=(1, 1))


@pytest.mark.parametrize("code", [-1, 256, 3.0, True])
def test_driven_rejects_a_garbled_code(code):
    with pytest.raises((ValueError, TypeError)):
        codes.driven(code)


def test_driven_words_fail_without_icarus(monkeypatch, tmp_path):
    codes.driven_words.cache_clear()
    monkeypatch.setenv("PATH", str(tmp_path))
    try:
        with pytest.raises(codes.CodeError, match="Icarus"):
            codes.driven_words()
    finally:
        codes.driven_words.cache_clear()
