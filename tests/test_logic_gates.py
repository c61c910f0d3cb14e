"""Tests of the sequencer's XSPICE netlist writer (benches/fixtures/logic_gates.py)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / 'benches' / 'fixtures'))
import logic_gates  # noqa: E402


def module(cells, extra_ports=None):
    """A column_ctrl-shaped module: one bit per port, bits 2 to 25, and the given cells."""
    names = logic_gates.INPUTS + logic_gates.OUTPUTS
    ports = {name: {'direction': 'input' if name in logic_gates.INPUTS else 'output',
                    'bits': [2 + i]} for i, name in enumerate(names)}
    ports.update(extra_ports or {})
    return {'ports': ports, 'cells': cells}


def flop(kind, d=40, clock=2, reset=3, q=5):
    pins = {'C': [clock], 'D': [d], 'Q': [q]}
    if kind.endswith('0_') or kind.endswith('1_'):
        pins['R'] = [reset]
    return {'type': kind, 'connections': pins}


def instance_lines(lines, prefix):
    return [line for line in lines if line.startswith(prefix)]


def test_rising_flop_with_reset_takes_the_clock_and_an_inverted_reset():
    lines = logic_gates.xspice(module({'f': flop('$_DFF_PN0_')}), 'seq')
    (dff,) = instance_lines(lines, 'af')
    assert dff.split()[1:7] == ['n40', 'clk', 'NULL', 'rst_n_b', 'trim', 'NULL']
    assert 'ainv_rst_n rst_n rst_n_b dinv' in lines
    assert not any(line.startswith('ainv_clk') for line in lines)


def test_falling_flop_takes_an_inverted_clock():
    lines = logic_gates.xspice(module({'f': flop('$_DFF_NN0_')}), 'seq')
    (dff,) = instance_lines(lines, 'af')
    assert dff.split()[2] == 'clk_b'
    assert 'ainv_clk clk clk_b dinv' in lines


def test_flop_reset_to_one_uses_the_set_pin():
    lines = logic_gates.xspice(module({'f': flop('$_DFF_PN1_')}), 'seq')
    (dff,) = instance_lines(lines, 'af')
    assert dff.split()[3:5] == ['rst_n_b', 'NULL']


def test_flop_without_reset_leaves_both_pins_open():
    lines = logic_gates.xspice(module({'f': flop('$_DFF_P_')}), 'seq')
    (dff,) = instance_lines(lines, 'af')
    assert dff.split()[2:5] == ['clk', 'NULL', 'NULL']


def test_gates_and_a_constant_input():
    cells = {'a': {'type': '$_AND_', 'connections': {'A': [2], 'B': ['1'], 'Y': [41]}},
             'b': {'type': '$_NOT_', 'connections': {'A': [41], 'Y': [6]}}}
    lines = logic_gates.xspice(module(cells), 'seq')
    assert 'aconst1 const1 dhigh' in lines
    assert 'ag0 [clk const1] n41 dand' in lines
    assert 'ag1 n41 cal dinv' in lines


def test_ports_keep_the_bench_order_with_buses_most_significant_first():
    ports = {'trim': {'direction': 'output', 'bits': [30, 31, 32]}}
    lines = logic_gates.xspice(module({}, ports), 'seq')
    assert lines[0].split()[:8] == ['.subckt', 'seq', 'clk', 'rst_n', 'comp', 'trim2', 'trim1', 'trim0']


def test_unknown_cell_fails():
    cells = {'m': {'type': '$_MUX_', 'connections': {'A': [2], 'B': [3], 'S': [4], 'Y': [41]}}}
    with pytest.raises(logic_gates.SynthesisError, match='MUX'):
        logic_gates.xspice(module(cells), 'seq')


def test_port_tied_to_a_constant_fails():
    ports = {'done': {'direction': 'output', 'bits': ['0']}}
    with pytest.raises(logic_gates.SynthesisError, match='done'):
        logic_gates.xspice(module({}, ports), 'seq')


def test_missing_port_fails():
    broken = module({})
    del broken['ports']['sample']
    with pytest.raises(logic_gates.SynthesisError, match='sample'):
        logic_gates.xspice(broken, 'seq')


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(logic_gates.SynthesisError):
        logic_gates.synthesize(4, tmp_path / 'absent.sv')


def test_sequencer_flops():
    # Yosys recodes the phase one-hot (4 flops, the idle one shared with bias_bypass) and shares
    # row with row_addr: step 5, row 6, phase 4, reset_pos, mode_pos, cal, done, row_sel, row_all,
    # sample, out_of_range and sar 6 on the rising edge, reset_neg and mode_neg on the falling
    # edge. The idle phase (bias_bypass) and sar[5] reset to 1.
    lines = logic_gates.xspice(logic_gates.synthesize(4), 'column_ctrl_4')
    flops = instance_lines(lines, 'af')
    falling = [line for line in flops if line.split()[2] == 'clk_b']
    set_to_one = [line for line in flops if line.split()[3] != 'NULL']
    assert (len(flops), len(falling), len(set_to_one)) == (31, 2, 2)


def decoder(path):
    """The row decoder of a logic fixture as a function of (row_sel, row_rst, row_all, address)."""
    gates = {}
    for line in path.read_text().splitlines():
        words = line.replace('[', ' ').replace(']', ' ').split()
        if words and (words[0].startswith('Adec_') or words[0].startswith('Ainv_addr')):
            gates[words[-2]] = (words[-1], words[1:-2])
    assert gates, f'{path} has no row decoder'

    def lines(row_sel, row_rst, row_all, address):
        values = {'r_row_sel': row_sel, 'r_row_rst': row_rst, 'r_row_all': row_all}
        values.update({f'r_addr{bit}': (address >> bit) & 1 for bit in range(6)})

        def value(node):
            if node not in values:
                model, inputs = gates[node]
                got = [value(name) for name in inputs]
                values[node] = {'decode_inv': lambda: 1 - got[0], 'decode_late': lambda: got[0],
                                'decode_or': lambda: int(any(got))}.get(model, lambda: int(all(got)))()
            return values[node]
        rows = sorted(int(node[4:]) for node in gates if node.startswith('dsel'))
        return ({row for row in rows if value(f'dsel{row}')}, {row for row in rows if value(f'drst{row}')})
    return lines


@pytest.mark.parametrize('name, rows', [('control.spice', 64), ('control4.spice', 5)])
def test_row_decoder_selects_the_addressed_row_alone(name, rows):
    lines = decoder(Path(__file__).resolve().parents[1] / 'benches' / 'fixtures' / name)
    for address in (0, 1, 2, 3, 4, 37, 62, 63):
        expected = {address} if address < rows else set()
        assert lines(1, 0, 0, address) == (expected, set())
        assert lines(0, 1, 0, address) == (set(), expected)
        assert lines(0, 0, 1, address) == (set(), set(range(rows)))
        assert lines(0, 0, 0, address) == (set(), set())
