"""Liberty reader shared by the project's scripts."""

import bisect
import re
from pathlib import Path

# A backslash at the end of a line continues the statement, so it is read as white space.
# Strings end on their own line, so an unterminated one is reported where it starts.
TOKEN = re.compile(r"""
    (?P<space>(?:\s+|\\[ \t]*\r?\n)+)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"[^"\\\n]*(?:\\[^\n][^"\\\n]*)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
""", re.S | re.X)


# Groups are read recursively, so nesting is bounded well inside Python's own limit.
# Real libraries nest a handful of levels (library, cell, pin, timing, table).
MAX_DEPTH = 32


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, args, line, notes=()):
        self.kind = kind
        self.args = args
        self.line = line
        # comments just before the group statement and directly inside its body
        self.notes = list(notes)
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def name(self):
        return self.args[0] if self.args else ""

    def title(self):
        return f"{self.kind} ({', '.join(self.args)})"

    def attribute(self, key):
        found = self.attributes.get(key)
        return found[0] if found else None

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


class Lines:
    def __init__(self, text):
        self.starts = [found.end() for found in re.finditer("\n", text)]

    def __call__(self, position):
        return bisect.bisect_right(self.starts, position) + 1


def tokenize(text, path, line_of):
    """(kind, value, position, comments just before it) of every token, then an end token."""
    tokens = []
    notes = ()
    position = 0
    for found in iter(TOKEN.scanner(text).match, None):
        kind = found.lastgroup
        position = found.end()
        if kind == "space":
            continue
        value = found.group()
        if kind == "comment":
            notes += (value,)
            continue
        if kind == "string":
            value = value[1:-1]
        elif kind == "punct":
            kind = value
        tokens.append((kind, value, found.start(), notes))
        notes = ()

    if position < len(text):
        if text.startswith("/*", position):
            problem = "an unterminated comment"
        elif text[position] == '"':
            problem = "an unterminated string"
        else:
            problem = f"a stray {text[position]!r}"
        raise LibertyError(f"{path}: garbled Liberty at line {line_of(position)}, {problem}")
    # the end token sits on the last character, so a final newline does not start another line
    tokens.append(("end", "", max(len(text) - 1, 0), notes))
    return tokens


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.line_of = Lines(text)
        self.tokens = tokenize(text, path, self.line_of)
        self.index = 0

    def fail(self, message, token=None):
        kind, _, position, _ = token or self.tokens[self.index]
        line = self.line_of(position)
        where = f"end of file (line {line})" if kind == "end" else f"line {line}"
        raise LibertyError(f"{self.path}: garbled Liberty at {where}, {message}")

    def take(self):
        token = self.tokens[self.index]
        if token[0] == "end":
            self.fail("the file ends inside a statement")
        self.index += 1
        return token

    def library(self):
        first = self.tokens[0]
        if first[0] == "end":
            self.fail("the file is empty")
        group = self.statement(None)
        if group is None or group.kind != "library":
            self.fail("the file does not start with a library group", first)
        if self.tokens[self.index][0] != "end":
            self.fail("text after the end of the library group")
        return group

    def statement(self, parent, depth=1):
        start = self.take()
        kind, key, position, notes = start
        if kind != "word":
            self.fail(f"expected an attribute or group name, found {key!r}", start)
        if parent is not None and notes:
            parent.notes += notes
        token = self.take()

        if token[0] == ":":
            self.simple(parent, start)
            return None

        if token[0] != "(":
            self.fail(f"expected ':' or '(' after {key}, found {token[1]!r}", token)
        args = self.arguments(key)
        token = self.take()
        if token[0] == ";":
            if parent is not None:
                parent.complex.setdefault(key, []).append(args)
            return None
        if token[0] != "{":
            self.fail(f"expected ';' or '{{' after {key} (...), found {token[1]!r}", token)

        if depth > MAX_DEPTH:
            self.fail(f"groups nested deeper than {MAX_DEPTH} levels", start)
        group = Group(key, args, self.line_of(position), notes)
        while self.tokens[self.index][0] != "}":
            if self.tokens[self.index][0] == "end":
                self.fail(f"group {group.title()} from line {group.line} is not closed")
            self.statement(group, depth + 1)
        group.notes += self.take()[3]
        if parent is not None:
            parent.groups.append(group)
        return group

    def simple(self, parent, start):
        key = start[1]
        words = []
        while True:
            token = self.take()
            if token[0] == ";":
                break
            if token[0] not in ("word", "string"):
                self.fail(f"unexpected {token[1]!r} in the value of {key}", token)
            words.append(token[1])
        if len(words) != 1:
            self.fail(f"{key} needs one value, found {len(words)}", start)
        if parent is None:
            return
        if key in parent.attributes:
            self.fail(f"{key} repeats line {parent.attributes[key][1]}", start)
        parent.attributes[key] = (words[0], self.line_of(start[2]))

    def arguments(self, key):
        args = []
        expect_value = True
        while True:
            token = self.take()
            if token[0] == ")":
                if expect_value and args:
                    self.fail(f"a trailing comma in the arguments of {key}", token)
                return args
            if expect_value and token[0] in ("word", "string"):
                args.append(token[1])
                expect_value = False
            elif not expect_value and token[0] == ",":
                expect_value = True
            else:
                self.fail(f"unexpected {token[1]!r} in the arguments of {key}", token)


def parse_library(text, path="liberty"):
    """The library group of a Liberty text, which must hold exactly that one group."""
    return Parser(text, path).library()


def read_library(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot be read ({error})") from None
    return parse_library(text, path)
