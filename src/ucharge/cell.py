# ------------------------------------------------------------------------------------------------------------
# cell.py  Cell descriptions, their events and states
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from . import UchargeError

# ------------------------------------------------------------------------------------------------------------
# Liberty boolean expressions
# ------------------------------------------------------------------------------------------------------------

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]\.]*)|(?P<const>[01])|(?P<op>[!'&*|+^()]))")


class Expr:
    """A parsed Liberty boolean expression."""

    def __init__(self, text: str):
        self.text = text
        self._tokens = self._lex(text)
        self._pos = 0
        self.tree = self._or()
        if self._pos != len(self._tokens):
            raise UchargeError(f"expression {text!r}: unexpected {self._tokens[self._pos][1]!r}")

    @staticmethod
    def _lex(text):
        out, pos = [], 0
        text = text.strip()
        while pos < len(text):
            m = _TOKEN.match(text, pos)
            if not m or m.end() == pos:
                raise UchargeError(f"expression {text!r}: cannot read from {text[pos:]!r}")
            kind = m.lastgroup
            out.append((kind, m.group(kind)))
            pos = m.end()
            while pos < len(text) and text[pos].isspace():
                pos += 1
        return out

    def _peek(self):
        return self._tokens[self._pos] if self._pos < len(self._tokens) else (None, None)

    def _or(self):
        node = self._xor()
        while self._peek()[1] in ("|", "+"):
            self._pos += 1
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek()[1] == "^":
            self._pos += 1
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._unary()
        while True:
            kind, val = self._peek()
            if val in ("&", "*"):
                self._pos += 1
                node = ("and", node, self._unary())
            elif kind in ("name", "const") or val in ("!", "("):
                node = ("and", node, self._unary())  # juxtaposition
            else:
                return node

    def _unary(self):
        kind, val = self._peek()
        if val == "!":
            self._pos += 1
            return ("not", self._unary())
        node = self._atom()
        while self._peek()[1] == "'":
            self._pos += 1
            node = ("not", node)
        return node

    def _atom(self):
        kind, val = self._peek()
        if kind is None:
            raise UchargeError(f"expression {self.text!r}: ends early")
        self._pos += 1
        if kind == "name":
            return ("var", val)
        if kind == "const":
            return ("const", int(val))
        if val == "(":
            node = self._or()
            if self._peek()[1] != ")":
                raise UchargeError(f"expression {self.text!r}: missing ')'")
            self._pos += 1
            return node
        raise UchargeError(f"expression {self.text!r}: unexpected {val!r}")

    def names(self) -> set[str]:
        out: set[str] = set()

        def walk(n):
            if n[0] == "var":
                out.add(n[1])
            elif n[0] in ("and", "or", "xor"):
                walk(n[1]), walk(n[2])
            elif n[0] == "not":
                walk(n[1])

        walk(self.tree)
        return out

    def __call__(self, values: dict[str, int]) -> int:
        def ev(n):
            op = n[0]
            if op == "var":
                if n[1] not in values:
                    raise UchargeError(f"expression {self.text!r}: no value for {n[1]}")
                return 1 if values[n[1]] else 0
            if op == "const":
                return n[1]
            if op == "not":
                return 1 - ev(n[1])
            a, b = ev(n[1]), ev(n[2])
            return {"and": a & b, "or": a | b, "xor": a ^ b}[op]

        return ev(self.tree)


def when_of(values: dict[str, int], order: list[str]) -> str:
    """The `when` product term of one state, in the given pin order: 'CLK&!D&Q'."""
    missing = [p for p in order if p not in values]
    if missing or not order:
        raise UchargeError(f"`when` of state {values}: no value for {missing or 'any pin'}")
    return "&".join(("" if values[p] else "!") + p for p in order)


def when_or(terms: list[str]) -> str:
    """OR of product terms, each in parentheses when it has more than one literal."""
    if not terms or any(not t for t in terms):
        raise UchargeError(f"`when` of no state: {terms}")
    if len(terms) == 1:
        return terms[0]
    return " | ".join(f"({t})" if "&" in t else t for t in terms)


# ------------------------------------------------------------------------------------------------------------
# Simplest sum of products
# ------------------------------------------------------------------------------------------------------------

def _cubes(n: int):
    """Every product term over n variables: a tuple of 0, 1 or None (absent) per variable."""
    return itertools.product((0, 1, None), repeat=n)


def _covers(cube, point) -> bool:
    return all(c is None or c == v for c, v in zip(cube, point))


def simplest_sop(on, off, names: list[str]) -> str | None:
    """Fewest terms, then fewest literals, true on `on`, false on `off`, free elsewhere (0/1 over `names`)."""
    on, off = {tuple(a) for a in on}, {tuple(a) for a in off}
    n = len(names)
    if not on:
        raise UchargeError(f"simplest_sop over {names}: no assignment to hold on")
    bad = [a for a in on | off if len(a) != n or any(v not in (0, 1) for v in a)]
    if bad:
        raise UchargeError(f"simplest_sop over {names}: assignment {bad[0]} is not one 0 or 1 per name")
    both = on & off
    if both:
        raise UchargeError(f"simplest_sop over {names}: {sorted(both)[0]} is both in and out")
    # nothing to exclude: the condition always holds
    if not off:
        return None
    allowed = [c for c in _cubes(n) if not any(_covers(c, a) for a in off) and any(_covers(c, a) for a in on)]
    # prime implicants
    primes = [c for c in allowed
              if not any(d != c and all(x is None or x == y for x, y in zip(d, c)) for d in allowed)]

    def text(cube) -> str:
        return "&".join(("" if v else "!") + nm for nm, v in zip(names, cube) if v is not None)

    targets = sorted(on)
    best = None
    for size in range(1, len(primes) + 1):
        for combo in itertools.combinations(primes, size):
            if all(any(_covers(c, a) for c in combo) for a in targets):
                # fewest literals, then the least text, so that the order of the sets does not matter
                terms = sorted(text(c) for c in combo)
                cost = (sum(c.count(None) for c in combo) * -1, " | ".join(terms))
                if best is None or cost < best[0]:
                    best = (cost, terms)
        if best is not None:
            break
    return when_or(best[1])


# ------------------------------------------------------------------------------------------------------------
# Events and cells
# ------------------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Event:
    """One input edge in one state."""

    pin: str
    edge: str                                # 'rise' | 'fall'
    state: tuple[tuple[str, int], ...]       # inputs and outputs before the edge
    switching: tuple[tuple[str, str], ...]   # (output, 'rise' | 'fall') of each switching output
    stored: int = 0                          # stored value before the edge
    stored_after: int = 0                    # stored value after it

    @property
    def values(self) -> dict[str, int]:
        return dict(self.state)

    @property
    def hidden(self) -> bool:
        return not self.switching

    def when(self, order: list[str]) -> str:
        """`when` over every variable but the moving pin."""
        v = self.values
        return when_of(v, [p for p in order if p != self.pin])

    @property
    def key(self) -> str:
        v = self.values
        st = "".join(f"{p}{v[p]}" for p, _ in self.state if p != self.pin)
        return f"{self.pin}_{self.edge}_{st}"

    @property
    def full_state(self) -> dict[str, int]:
        """The state before the edge with the stored value, as the stimulus needs it."""
        return {**self.values, "__stored__": self.stored}


@dataclass
class Cell:
    name: str
    kind: str
    path: Path
    pins: dict[str, dict]
    supplies: dict[str, str]
    storage: dict
    index: dict
    footprint: str = ""
    raw: dict = field(default_factory=dict)

    @property
    def short(self) -> str:
        return self.name.split("__", 1)[-1]

    @property
    def inputs(self) -> list[str]:
        return [p for p, d in self.pins.items() if d["direction"] == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p for p, d in self.pins.items() if d["direction"] == "output"]

    @property
    def clock_pins(self) -> list[str]:
        return [p for p in self.inputs if self.pins[p].get("clock")]

    @property
    def variables(self) -> list[str]:
        """The order of variables in `when`: inputs then outputs, as listed in the description."""
        return self.inputs + self.outputs

    @property
    def power_pins(self) -> list[str]:
        return [p for p, k in self.supplies.items() if k in ("primary_power", "nwell")]

    @property
    def ground_pins(self) -> list[str]:
        return [p for p, k in self.supplies.items() if k in ("primary_ground", "pwell")]

    # logic
    def outputs_of(self, stored: int, inputs: dict[str, int] | None = None) -> dict[str, int]:
        names = self.storage["names"]
        vals = dict(inputs or {})
        vals.update({names[0]: stored, names[1]: 1 - stored})
        return {o: Expr(self.pins[o]["function"])(vals) for o in self.outputs}

    def storage_values(self, stored: int) -> dict[str, int]:
        """Values of the storage names (IQ, IQ_N) for a stored value, which a next_state may read."""
        names = self.storage["names"]
        return {names[0]: stored, names[1]: 1 - stored}

    @property
    def clear(self) -> Expr | None:
        """The flip-flop's asynchronous clear (Liberty `clear`), or None."""
        text = self.storage.get("clear") if self.kind == "ff" else None
        return Expr(text) if text else None

    def next_stored(self, before: dict[str, int], after: dict[str, int], stored: int) -> int:
        """Stored value after the inputs move from `before` to `after` (one pin moves at a time)."""
        if self.kind == "ff":
            clear = self.clear
            if clear is not None and clear(after):
                return 0
            clk = Expr(self.storage["clocked_on"])
            if clk(before) == 0 and clk(after) == 1:
                return Expr(self.storage["next_state"])({**before, **self.storage_values(stored)})
            return stored
        if self.kind == "latch":
            if Expr(self.storage["enable"])(after):
                return Expr(self.storage["data_in"])(after)
            if Expr(self.storage["enable"])(before):  # closing: keeps what it followed
                return Expr(self.storage["data_in"])(before)
            return stored
        raise UchargeError(f"{self.path}: kind {self.kind!r} has no logic")

    def legal(self, inputs: dict[str, int], stored: int) -> bool:
        """A steady state: a transparent latch holds its data, an active clear has cleared."""
        if self.kind == "latch" and Expr(self.storage["enable"])(inputs):
            return stored == Expr(self.storage["data_in"])(inputs)
        if self.clear is not None and self.clear(inputs):
            return stored == 0
        return True

    def stored_of(self, outputs: dict[str, int], inputs: dict[str, int] | None = None) -> int:
        """The stored value of a state given by its outputs (and inputs, where outputs depend on them)."""
        # A clock gate with its clock low shows no stored value; the value a steady state allows is taken.
        fits = [s for s in (0, 1) if all(self.outputs_of(s, inputs)[o] == outputs[o] for o in self.outputs)
                and (inputs is None or self.legal(inputs, s))]
        if len(fits) == 1:
            return fits[0]
        if not fits:
            raise UchargeError(f"{self.name}: no stored value gives outputs {outputs} with inputs {inputs}")
        raise UchargeError(f"{self.name}: outputs {outputs} with inputs {inputs} do not decide the stored value")

    def events(self) -> list[Event]:
        """Every edge of every input in every state of the other inputs and the stored value."""
        out = []
        for pin in self.inputs:
            others = [p for p in self.inputs if p != pin]
            for edge in ("rise", "fall"):
                for combo in itertools.product((0, 1), repeat=len(others) + 1):
                    before = dict(zip(others, combo[:-1]))
                    before[pin] = 0 if edge == "rise" else 1
                    stored = combo[-1]
                    if not self.legal(before, stored):
                        continue
                    after = dict(before)
                    after[pin] = 1 - before[pin]
                    new = self.next_stored(before, after, stored)
                    o_before, o_after = self.outputs_of(stored, before), self.outputs_of(new, after)
                    switching = tuple(
                        (o, "rise" if o_after[o] else "fall") for o in self.outputs if o_after[o] != o_before[o]
                    )
                    state = {**before, **o_before}
                    out.append(
                        Event(pin, edge, tuple((v, state[v]) for v in self.variables), switching, stored, new)
                    )
        return out

    def hidden_events(self) -> list[Event]:
        return [e for e in self.events() if e.hidden]

    def switching_edges(self) -> set[tuple[str, str]]:
        """(pin, edge) of every input edge that switches an output in some states and not in others."""
        moving = {(e.pin, e.edge) for events in self.output_arcs().values() for e in events}
        return moving & {(e.pin, e.edge) for e in self.hidden_events()}

    # `when` vocabulary
    def when_names(self, pin: str) -> list[str]:
        """Pins that a `when` of a group related to `pin` may name."""
        # OpenSTA drops a `when` on an output whose function contains the related pin.
        outs = [o for o in self.outputs if pin not in Expr(self.pins[o]["function"]).names()]
        return [p for p in self.inputs if p != pin] + outs

    def hidden_whens(self, pin: str, edge: str, groups: list[list[str]]) -> list[str | None]:
        """`when` of each group of hidden states (event keys) of one pin and edge, over when_names."""
        names = self.when_names(pin)
        evs = [e for e in self.events() if e.pin == pin and e.edge == edge]
        keyed = {e.key: tuple(e.values[n] for n in names) for e in evs}
        member = {k: gi for gi, g in enumerate(groups) for k in g}
        unknown = [k for k in member if k not in keyed or not next(e for e in evs if e.key == k).hidden]
        if unknown:
            raise UchargeError(f"{self.name}: {unknown[0]} is not a hidden state of {pin} {edge}")
        out = []
        for gi, g in enumerate(groups):
            on = {keyed[k] for k in g}
            clash = [k for k, gj in member.items() if gj != gi and keyed[k] in on]
            if clash:
                raise UchargeError(f"{self.name}: hidden state {clash[0]} of {pin} {edge} cannot be told from group "
                                   f"{sorted(g)} by the pins {names}")
            # A switching state that no nameable pin tells from a hidden one is held by its group (a keyed group).
            off = {keyed[e.key] for e in evs if e.key not in g} - on
            out.append(simplest_sop(on, off, names))
        return out

    def side_whens(self, output: str, related: str) -> dict[str, str | None]:
        """`when` over the side inputs of each state (event key) of the arc `related`->`output`, both edges."""
        arcs = self.output_arcs()
        by_edge = {e: arcs.get((output, related, e), []) for e in ("rise", "fall")}
        if all(len(v) <= 1 for v in by_edge.values()):
            return {ev.key: None for v in by_edge.values() for ev in v}
        names = [p for p in self.inputs if p != related]
        side = {ev.key: tuple(ev.values[n] for n in names) for v in by_edge.values() for ev in v}
        for edge, evs in by_edge.items():
            seen = {}
            for ev in evs:
                if side[ev.key] in seen:
                    raise UchargeError(f"{self.name}: {related}->{output} {edge} states {seen[side[ev.key]]} and "
                                       f"{ev.key} have the same side inputs {names}; no `when` tells them apart")
                seen[side[ev.key]] = ev.key
        return {k: simplest_sop({a}, set(side.values()) - {a}, names) for k, a in side.items()}

    def output_arcs(self) -> dict[tuple[str, str, str], list[Event]]:
        """(output, related pin, output edge) -> the events that make that output edge."""
        arcs: dict[tuple[str, str, str], list[Event]] = {}
        for e in self.events():
            for o, oedge in e.switching:
                arcs.setdefault((o, e.pin, oedge), []).append(e)
        return arcs

    def leakage_states(self) -> list[dict[str, int]]:
        """Every input vector with every stored value: values of inputs and outputs."""
        out = []
        for combo in itertools.product((0, 1), repeat=len(self.inputs) + 1):
            v = dict(zip(self.inputs, combo[:-1]))
            if not self.legal(v, combo[-1]):
                continue
            v.update(self.outputs_of(combo[-1], v))
            v["__stored__"] = combo[-1]
            out.append(v)
        return out

    # stimulus
    def preamble(self, target: dict[str, int]) -> tuple[dict[str, int], list[tuple[str, int]]]:
        """Initial inputs and ordered input changes that bring the cell from any power-up state into `target`."""
        # target: the inputs, and '__stored__' or else the outputs
        inputs = {p: target[p] for p in self.inputs}
        if "__stored__" in target:
            q = target["__stored__"]
        else:
            q = self.stored_of({o: target[o] for o in self.outputs}, inputs)
        if not self.legal(inputs, q):
            raise UchargeError(f"{self.name}: state {target} is not a steady state")
        if self.kind == "ff":
            clk_pin = self.storage["clocked_on"]
            if clk_pin not in self.inputs:
                raise UchargeError(f"{self.path}: clocked_on must name one input pin, found {clk_pin!r}")
            data = [p for p in self.inputs if p != clk_pin]
            nxt = Expr(self.storage["next_state"])
            clear = self.clear
            cands = []
            for combo in itertools.product((0, 1), repeat=len(data)):
                v = dict(zip(data, combo))
                v[clk_pin] = 0
                # an active clear stores 0 whatever the clock does; the power-up value must not matter
                stores = {0 if clear is not None and clear(v) else nxt({**v, **self.storage_values(s)})
                          for s in (0, 1)}
                if stores == {q}:
                    cands.append((sum(v[p] != target[p] for p in data), combo, v))
            if not cands:
                raise UchargeError(f"{self.name}: no data inputs store {q}")
            init = min(cands)[2]
            steps = [(clk_pin, 1), (clk_pin, 0)]
            if target[clk_pin]:
                steps.append((clk_pin, 1))
            cur = dict(init)
            cur[clk_pin] = target[clk_pin]
        elif self.kind == "latch":
            en = Expr(self.storage["enable"])
            (clk_pin,) = sorted(en.names())
            data = [p for p in self.inputs if p != clk_pin]
            dat = Expr(self.storage["data_in"])
            open_v = next(v for v in (0, 1) if en({clk_pin: v}))
            cands = []
            for combo in itertools.product((0, 1), repeat=len(data)):
                v = dict(zip(data, combo))
                v[clk_pin] = open_v
                if dat(v) == q:
                    cands.append((sum(v[p] != target[p] for p in data), combo, v))
            if not cands:
                raise UchargeError(f"{self.name}: no data inputs store {q}")
            init = min(cands)[2]
            # close and reopen the latch, close again where the target is closed
            steps = [(clk_pin, 1 - open_v), (clk_pin, open_v)]
            if target[clk_pin] != open_v:
                steps.append((clk_pin, 1 - open_v))
            cur = dict(init)
            cur[clk_pin] = target[clk_pin]
        else:
            raise UchargeError(f"{self.path}: kind {self.kind!r} has no stimulus")
        for p in data:
            if cur[p] != target[p]:
                steps.append((p, target[p]))
                cur[p] = target[p]
        return init, steps

    def step_moves_output(self, init: dict[str, int], steps: list[tuple[str, int]]) -> list[bool]:
        """For each preamble step, whether an output may switch at it."""
        # The power-up stored value of a flip-flop is unknown until its first clock edge; a transparent latch's is
        # its data.
        cur = dict(init)
        stored = None
        if self.kind == "latch" and Expr(self.storage["enable"])(cur):
            stored = Expr(self.storage["data_in"])(cur)
        out = []
        for p, v in steps:
            after = dict(cur)
            after[p] = v
            if stored is None:
                new0, new1 = self.next_stored(cur, after, 0), self.next_stored(cur, after, 1)
                moves = True
                stored = new0 if new0 == new1 else None
            else:
                new = self.next_stored(cur, after, stored)
                moves = self.outputs_of(stored, cur) != self.outputs_of(new, after)
                stored = new
            out.append(moves)
            cur = after
        return out


def _load_toml(path: Path) -> dict:
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except FileNotFoundError:
        raise UchargeError(f"cell description {path} not found") from None
    except tomllib.TOMLDecodeError as e:
        raise UchargeError(f"cell description {path}: not TOML: {e}") from None


def cell_path(short: str) -> Path:
    return Path(str(resources.files("ucharge") / "cells" / f"{short}.toml"))


def load_cell(name_or_path: str | Path, kit_ports: list[str] | None = None) -> Cell:
    """Read a cell description by short name ('dfxtp_1') or path, checked against `kit_ports` where given."""
    p = Path(name_or_path)
    if p.suffix != ".toml":
        p = cell_path(str(name_or_path).split("__")[-1])
    d = _load_toml(p)
    for key in ("name", "kind", "pins", "supplies", "index"):
        if key not in d:
            raise UchargeError(f"cell description {p}: missing '{key}'")
    kind = d["kind"]
    storage = d.get(kind)
    need = {"ff": ("names", "clocked_on", "next_state"), "latch": ("names", "enable", "data_in")}
    if kind not in need:
        raise UchargeError(f"cell description {p}: kind {kind!r} is not built yet (only 'ff' and 'latch')")
    if not isinstance(storage, dict):
        raise UchargeError(f"cell description {p}: kind '{kind}' needs a [{kind}] group")
    for key in need[kind]:
        if key not in storage:
            raise UchargeError(f"cell description {p}: [{kind}] is missing '{key}'")
    if kind == "ff" and "clear" in storage:
        unknown = Expr(storage["clear"]).names() - {q for q, v in d["pins"].items() if v.get("direction") == "input"}
        if unknown:
            raise UchargeError(f"cell description {p}: [ff] clear names {sorted(unknown)}, which are not input pins")
    if kind == "latch" and len(Expr(storage["enable"]).names()) != 1:
        raise UchargeError(f"cell description {p}: [latch] enable must name one pin")
    for pin, pd in d["pins"].items():
        if pd.get("direction") not in ("input", "output"):
            raise UchargeError(f"cell description {p}: pin {pin} needs direction input or output")
        if pd["direction"] == "output" and "function" not in pd:
            raise UchargeError(f"cell description {p}: output {pin} needs a function")
    for key in ("slew_ns", "load_pf", "hold_load_pf"):
        if key not in d["index"]:
            raise UchargeError(f"cell description {p}: [index] is missing '{key}'")
    for key in ("slew_ns", "load_pf"):
        ax = d["index"][key]
        if len(ax) < 2 or any(b <= a for a, b in zip(ax, ax[1:])) or ax[0] <= 0:
            raise UchargeError(f"cell description {p}: [index] {key} must be positive and increasing")
    cell = Cell(
        name=d["name"],
        kind=kind,
        path=p,
        pins=d["pins"],
        supplies=d["supplies"],
        storage=storage,
        index=d["index"],
        footprint=d.get("footprint", ""),
        raw=d,
    )
    for o in cell.outputs:
        for n in Expr(cell.pins[o]["function"]).names():
            if n not in storage["names"] and n not in cell.inputs:
                raise UchargeError(f"cell description {p}: function of {o} names unknown {n}")
    if kit_ports is not None:
        described = set(cell.pins) | set(cell.supplies)
        missing = described - set(kit_ports)
        if missing:
            raise UchargeError(f"cell description {p}: pins {sorted(missing)} are not ports of the kit subcircuit {cell.name}")
        extra = set(kit_ports) - described
        if extra:
            raise UchargeError(f"cell description {p}: kit ports {sorted(extra)} of {cell.name} are not described")
    return cell
