import re

from .errors import InputError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match.end() == position:
            break
        name, constant, other = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("constant", int(constant)))
        elif other is not None:
            if other not in "&*|+^!()'":
                raise InputError(f"function {text!r}: unexpected {other!r}")
            tokens.append(("op", other))
        position = match.end()
    return tokens


class Function:
    """A Liberty boolean function: ! and ' invert, & * and a space AND, ^ XOR, | + OR."""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise InputError(f"function {text!r}: unexpected {self.tokens[self.position][1]!r}")

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self.position += 1
        return token

    def _or(self):
        terms = [self._xor()]
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            terms.append(self._xor())
        return ("or", terms) if len(terms) > 1 else terms[0]

    def _xor(self):
        terms = [self._and()]
        while self._peek() == ("op", "^"):
            self._take()
            terms.append(self._and())
        return ("xor", terms) if len(terms) > 1 else terms[0]

    def _and(self):
        terms = [self._unary()]
        while True:
            kind, value = self._peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self._take()
            elif not (kind in ("name", "constant") or (kind, value) in (("op", "!"), ("op", "("))):
                break
            terms.append(self._unary())
        return ("and", terms) if len(terms) > 1 else terms[0]

    def _unary(self):
        kind, value = self._take()
        if (kind, value) == ("op", "!"):
            node = ("not", self._unary())
        elif (kind, value) == ("op", "("):
            node = self._or()
            if self._take() != ("op", ")"):
                raise InputError(f"function {self.text!r}: unbalanced parentheses")
        elif kind == "name":
            node = ("name", value)
        elif kind == "constant":
            node = ("constant", value)
        else:
            raise InputError(f"function {self.text!r}: expected a pin, a constant or '('")
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    @property
    def names(self):
        found = set()

        def walk(node):
            if node[0] == "name":
                found.add(node[1])
            elif node[0] == "not":
                walk(node[1])
            elif node[0] in ("and", "or", "xor"):
                for term in node[1]:
                    walk(term)
        walk(self.tree)
        return found

    def __call__(self, levels):
        def value(node):
            kind = node[0]
            if kind == "constant":
                return node[1]
            if kind == "name":
                if node[1] not in levels:
                    raise InputError(f"function {self.text!r}: no level for {node[1]}")
                return int(bool(levels[node[1]]))
            if kind == "not":
                return 1 - value(node[1])
            results = [value(term) for term in node[1]]
            if kind == "and":
                return int(all(results))
            if kind == "or":
                return int(any(results))
            return sum(results) % 2
        return value(self.tree)


class Statetable:
    """A Liberty statetable with one internal node: rows of inputs, present state and next state."""

    def __init__(self, inputs, internal, table):
        self.inputs = inputs.split()
        self.internal = internal.split()
        if len(self.internal) != 1:
            raise InputError(f"statetable {internal!r}: one internal node is supported")
        self.rows = []
        for row in table.split(","):
            parts = [part.split() for part in row.split(":")]
            if len(parts) != 3 or len(parts[0]) != len(self.inputs) or len(parts[1]) != 1 or len(parts[2]) != 1:
                raise InputError(f"statetable row {row.strip()!r} does not fit inputs {inputs!r}")
            self.rows.append(parts)

    def next_state(self, levels, present):
        """Next value of the internal node for input levels, or None when no row matches."""
        for inputs, current, following in self.rows:
            if all(_matches(symbol, levels[name]) for symbol, name in zip(inputs, self.inputs)) \
                    and _matches(current[0], present):
                symbol = following[0]
                if symbol == "N":
                    return present
                if symbol in ("L", "H"):
                    return int(symbol == "H")
                raise InputError(f"statetable next state {symbol!r} is not L, H or N")
        return None


def _matches(symbol, level):
    if symbol == "-":
        return True
    if symbol in ("L", "H"):
        return int(level) == int(symbol == "H")
    raise InputError(f"statetable symbol {symbol!r} is not L, H or -")
