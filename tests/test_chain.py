import math

import numpy
import pytest

from gamlay import chain
from gamlay.noise import to_db


def pad(loss_db):
    """A matched attenuator of loss_db."""
    through = 10 ** (-loss_db / 20)
    return numpy.array([[0, through], [through, 0]], dtype=complex)


def amplifier(s11, s21, s22, s12=0.0):
    return numpy.array([[s11, s12], [s21, s22]], dtype=complex)


PAD_NOISE = {3.0: chain.Noise(3.0, 50.0, 50.0 * (10 ** 0.3 - 1)), 6.0: chain.Noise(6.0, 50.0, 50.0 * (10 ** 0.6 - 1))}


def test_a_matched_pad_gives_its_loss_as_every_gain():
    assert to_db(chain.available_gain(pad(3.0), 0)) == pytest.approx(-3.0)
    assert to_db(chain.transducer_gain(pad(3.0), 0, 0)) == pytest.approx(-3.0)


def test_the_available_gain_of_a_pad_with_a_mismatched_source_by_hand():
    # out = 0.5 a^2 with a^2 = 0.5, so Ga = 0.5 (1 - 0.25) / (1 - 0.0625) = 0.4
    through = math.sqrt(0.5)
    s = numpy.array([[0, through], [through, 0]])
    assert chain.output_reflection(s, 0.5) == pytest.approx(0.25)
    assert chain.available_gain(s, 0.5) == pytest.approx(0.4)


def test_the_transducer_gain_of_a_unilateral_stage_by_hand():
    # Gt = |S21|^2 (1 - |Gs|^2)(1 - |Gl|^2) / (|1 - S11 Gs|^2 |1 - S22 Gl|^2)
    s = amplifier(0.5, 4.0, -0.3)
    expected = 16 * (1 - 0.04) * (1 - 0.01) / (abs(1 - 0.5 * 0.2) ** 2 * abs(1 + 0.3 * 0.1) ** 2)
    assert chain.transducer_gain(s, 0.2, 0.1) == pytest.approx(expected)


def test_two_pads_cascade_to_one_of_their_summed_loss():
    s = chain.cascade(pad(3.0), pad(6.0))
    assert 20 * math.log10(abs(s[1, 0])) == pytest.approx(-9.0)
    assert abs(s[0, 0]) == pytest.approx(0.0)


def test_the_cascade_keeps_the_order_of_its_stages():
    first, second = amplifier(0.5, 4.0, -0.3, 0.01), amplifier(0.1, 2.0, 0.6, 0.02)
    forward, backward = chain.cascade(first, second), chain.cascade(second, first)
    assert forward[1, 1] != pytest.approx(backward[1, 1])
    assert forward[0, 0] == pytest.approx(first[0, 0] + first[0, 1] * first[1, 0] * second[0, 0]
                                          / (1 - first[1, 1] * second[0, 0]))


def test_each_stage_sees_the_stages_ahead_of_it_and_after_it():
    first, second, third = amplifier(0.5, 4.0, -0.3, 0.01), amplifier(0.1, 2.0, 0.6, 0.02), pad(3.0)
    places = chain.in_place([first, second, third])
    assert places[0][0] == 0
    assert places[1][0] == pytest.approx(chain.output_reflection(first, 0))
    assert places[2][0] == pytest.approx(chain.output_reflection(chain.cascade(first, second), 0))
    assert places[0][1] == pytest.approx(chain.input_reflection(chain.cascade(second, third), 0))
    assert places[2][1] == 0


def test_the_product_of_the_available_gains_and_the_last_transducer_gain_is_the_chain_gain():
    stages = [amplifier(0.5, 4.0, -0.3, 0.01), amplifier(0.1, 2.0, 0.6, 0.02), amplifier(0.3, 3.0, 0.2, 0.05)]
    places = chain.in_place(stages)
    product = (chain.available_gain(stages[0], places[0][0]) * chain.available_gain(stages[1], places[1][0])
               * chain.transducer_gain(stages[2], places[2][0], places[2][1]))
    whole = chain.cascade(chain.cascade(stages[0], stages[1]), stages[2])
    assert product == pytest.approx(abs(whole[1, 0]) ** 2)


def test_two_pads_budget_to_their_summed_loss():
    rows = chain.places([pad(3.0), pad(6.0)], [PAD_NOISE[3.0], PAD_NOISE[6.0]])
    assert [row.nf_db for row in rows] == pytest.approx([3.0, 6.0])
    assert chain.budget(rows) == pytest.approx(9.0)
    backward = chain.places([pad(6.0), pad(3.0)], [PAD_NOISE[6.0], PAD_NOISE[3.0]])
    assert chain.budget(backward) == pytest.approx(9.0)


def test_a_stage_that_is_not_unconditionally_stable_has_no_gmax():
    unstable = amplifier(0.9, 5.0, 0.9, 0.2)
    with pytest.raises(chain.ChainError, match="MSG"):
        chain.places([unstable], [PAD_NOISE[3.0]])


@pytest.mark.parametrize("matrix", [[[0, 1], [1]], [[0, 1, 2], [1, 0, 0]], [[0, float("nan")], [1, 0]], "s"])
def test_a_garbled_matrix_is_refused(matrix):
    with pytest.raises(chain.ChainError):
        chain.output_reflection(matrix, 0)


@pytest.mark.parametrize("reflection", [1.0, 1.5j, float("nan"), "0.5"])
def test_a_reflection_on_or_outside_the_unit_circle_is_refused(reflection):
    with pytest.raises(chain.ChainError):
        chain.available_gain(pad(3.0), reflection)


def test_unequal_lists_and_an_empty_chain_are_refused():
    with pytest.raises(chain.ChainError, match="2 stages but 1"):
        chain.places([pad(3.0), pad(3.0)], [PAD_NOISE[3.0]])
    with pytest.raises(chain.ChainError, match="at least one stage"):
        chain.in_place([])
