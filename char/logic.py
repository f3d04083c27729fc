"""Liberty boolean functions: parsing, evaluation and the `when` text of input states."""

import re


class FunctionError(RuntimeError):
    pass


TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>[01])|(?P<operator>[!'^&*|+()]))")


def tokens(text):
    found = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise FunctionError(f"function {text!r}: unexpected {text[position:].strip()[:1]!r}")
        found.append(match.group("name") or match.group("constant") or match.group("operator"))
        position = match.end()
    return found


class Function:
    """A Liberty function such as "(!S&A0)|(S&A1)". Precedence from high to low: ! and ', then
    ^, then & * and a space, then | and +."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        self.position = 0
        if not self.tokens:
            raise FunctionError("an empty function")
        self.tree = self.either()
        if self.position != len(self.tokens):
            raise FunctionError(f"function {text!r}: unexpected {self.tokens[self.position]!r}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise FunctionError(f"function {self.text!r} ends too early")
        self.position += 1
        return token

    def either(self):
        tree = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.exclusive()
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.take()
            elif token is None or token in ("|", "+", ")", "^", "'"):
                return tree
            tree = ("and", tree, self.exclusive())

    def exclusive(self):
        tree = self.unary()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.unary())
        return tree

    def unary(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.unary())
        tree = self.primary()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def primary(self):
        token = self.take()
        if token == "(":
            tree = self.either()
            if self.take() != ")":
                raise FunctionError(f"function {self.text!r}: '(' is not closed")
            return tree
        if token in ("0", "1"):
            return ("constant", int(token))
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            return ("pin", token)
        raise FunctionError(f"function {self.text!r}: unexpected {token!r}")

    def pins(self, tree=None):
        tree = self.tree if tree is None else tree
        if tree[0] == "pin":
            return {tree[1]}
        if tree[0] == "constant":
            return set()
        return set().union(*(self.pins(branch) for branch in tree[1:]))

    def value(self, levels, tree=None):
        """0 or 1 for `levels`, a dict of pin to 0 or 1."""
        tree = self.tree if tree is None else tree
        kind = tree[0]
        if kind == "pin":
            if tree[1] not in levels:
                raise FunctionError(f"function {self.text!r}: no level for {tree[1]}")
            return int(levels[tree[1]])
        if kind == "constant":
            return tree[1]
        if kind == "not":
            return 1 - self.value(levels, tree[1])
        a, b = self.value(levels, tree[1]), self.value(levels, tree[2])
        return {"and": a & b, "or": a | b, "xor": a ^ b}[kind]


def when_text(levels):
    """Liberty `when` of a partial input state, given as (pin, level) pairs in pin order."""
    return " & ".join(pin if level else f"!{pin}" for pin, level in levels)


def sdf_text(levels):
    """The same condition as Verilog and SDF write it."""
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in levels)
