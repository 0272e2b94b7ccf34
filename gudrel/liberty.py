import math
import re
from pathlib import Path

PUNCTUATION = "{}():;,"
WORD = re.compile(r"[^\s{}():;,\"\\\[]*\[\d+:\d+\]|[^\s{}():;,\"\\]+")  # a bus range such as D[7:0] is one word


class LibertyError(ValueError):
    pass


class Table:
    def __init__(self, indices, variables, values):
        self.indices, self.variables, self.values = indices, variables, values

    def entry(self, position):
        value = self.values
        for step in position:
            value = value[step]
        return value

    def middle(self):
        """Position, index values and entry at the middle of every index (the lower one of an even count)."""
        position = tuple((len(index) - 1) // 2 for index in self.indices)
        point = tuple(index[step] for index, step in zip(self.indices, position))
        return position, point, self.entry(position)

    def flat(self):
        values = [self.values]
        while values and isinstance(values[0], list):
            values = [item for row in values for item in row]
        return values


class Group:
    def __init__(self, kind, names, line):
        self.kind, self.names, self.line = kind, names, line
        self.simple = {}  # name: (value, line)
        self.complex = {}  # name: [(arguments, line, line of each argument), ...]
        self.groups = []
        self.table = None

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def value(self, name, default=None):
        return self.simple[name][0] if name in self.simple else default

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name=None):
        found = [group for group in self.children(kind) if name is None or group.name == name]
        if len(found) != 1:
            what = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} ({self.name}) at line {self.line} has {len(found)} groups {what}")
        return found[0]

    def has(self, kind, name=None):
        return any(name is None or group.name == name for group in self.children(kind))


# TOKENS
def tokens(text, path):
    """(kind, text, line, first on its line) of each word, string and sign; comments and continuations are dropped."""
    result, line, position, fresh = [], 1, 0, True
    while position < len(text):
        character = text[position]
        if character == "\n":
            line += 1
            position += 1
            fresh = True
        elif character.isspace():
            position += 1
        elif text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise LibertyError(f"{path}:{line}: comment is not closed")
            line += text.count("\n", position, end)
            position = end + 2
        elif character == "\\":
            rest = re.match(r"\\[ \t\r]*\n", text[position:])
            if not rest:
                raise LibertyError(f"{path}:{line}: backslash not at the end of a line")
            position += len(rest.group(0))
            line += 1
        elif character == '"':
            end = position + 1
            while end < len(text) and text[end] != '"':
                if text[end] == "\\" and text[end + 1 : end + 2] == "\n":
                    end += 2
                    continue
                if text[end] == "\n":
                    raise LibertyError(f"{path}:{line}: string is not closed on its line")
                end += 1
            if end >= len(text):
                raise LibertyError(f"{path}:{line}: string is not closed")
            body = text[position + 1 : end]
            result.append(("string", re.sub(r"\\\r?\n", "", body), line, fresh))
            fresh = False
            line += body.count("\n")
            position = end + 1
        elif character in PUNCTUATION:
            result.append((character, character, line, fresh))
            fresh = False
            position += 1
        else:
            match = WORD.match(text, position)
            result.append(("word", match.group(0), line, fresh))
            fresh = False
            position = match.end()
    return result


# STATEMENTS
class Parser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = tokens(text, path)
        self.index = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.tokens[min(self.index, len(self.tokens) - 1)][2] if self.tokens else 1
        raise LibertyError(f"{self.path}:{line}: {message}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else ("end", "", None, True)

    def take(self, kind=None):
        token = self.peek()
        if token[0] == "end":
            self.fail("file ends early")
        if kind and token[0] != kind:
            self.fail(f"expected {kind!r}, found {token[1]!r}", token[2])
        self.index += 1
        return token

    def skip_semicolon(self):
        if self.peek()[0] == ";":
            self.index += 1

    def arguments(self):
        self.take("(")
        values, lines, expect_value = [], [], True
        while self.peek()[0] != ")":
            kind, text, line, _ = self.take()
            if kind == ",":
                if expect_value:
                    self.fail("empty argument", line)
                expect_value = True
            elif kind in ("word", "string"):
                if not expect_value:
                    self.fail(f"arguments must be separated by commas, found {text!r}", line)
                values.append(text)
                lines.append(line)
                expect_value = False
            else:
                self.fail(f"unexpected {text!r} in an argument list", line)
        if values and expect_value:
            self.fail("argument list ends with a comma")
        self.take(")")
        return values, lines

    def statement(self, parent):
        kind, name, line, _ = self.take("word")
        following = self.peek()[0]
        if following == ":":
            self.take(":")
            words = []
            while self.peek()[0] in ("word", "string") and not (words and self.peek()[3]):
                words.append(self.take()[1])
            if not words:
                self.fail(f"attribute {name} has no value", line)

            # Some writers end a simple attribute at the line end instead of with ';'.
            if self.peek()[0] == ";":
                self.take(";")
            elif not self.peek()[3]:
                self.fail(f"attribute {name} is not closed by ';'", line)
            parent.simple[name] = (" ".join(words), line)
        elif following == "(":
            arguments, lines = self.arguments()
            if self.peek()[0] == "{":
                self.take("{")
                group = Group(name, arguments, line)
                self.body(group)
                parent.groups.append(group)
            else:
                self.skip_semicolon()
                parent.complex.setdefault(name, []).append((arguments, line, lines))
        else:
            self.fail(f"{name} is followed by {self.peek()[1]!r}, not ':' or '('", line)

    def body(self, group):
        while True:
            kind = self.peek()[0]
            if kind == "}":
                self.take("}")
                self.skip_semicolon()
                return
            if kind == "end":
                self.fail(f"group {group.kind} ({group.name}) opened at line {group.line} is not closed")
            self.statement(group)

    def library(self):
        root = Group("", [], 1)
        while self.peek()[0] != "end":
            self.statement(root)
        if root.simple or root.complex or len(root.groups) != 1 or root.groups[0].kind != "library":
            self.fail("the file must hold exactly one library group and nothing else", 1)
        return root.groups[0]


# TABLES
def numbers(text, path, line):
    entries = [item.strip() for item in text.split(",")]
    try:
        values = [float(item) for item in entries]
    except ValueError:
        raise LibertyError(f"{path}:{line}: {text!r} is not a list of numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise LibertyError(f"{path}:{line}: {text!r} holds a value that is not finite")
    return values


def index_of(group, number, template, path):
    key = f"index_{number}"
    if key in group.complex:
        arguments, line, _ = group.complex[key][0]
    elif template is not None and key in template.complex:
        arguments, line, _ = template.complex[key][0]
    else:
        return None
    if len(arguments) != 1:
        raise LibertyError(f"{path}:{line}: {key} must be one quoted list")
    values = numbers(arguments[0], path, line)
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise LibertyError(f"{path}:{line}: {key} does not increase")
    return values


def read_table(group, templates, path):
    (rows, line, row_lines), *more = group.complex["values"]
    if more:
        raise LibertyError(f"{path}:{more[0][1]}: second values in {group.kind}")
    template = None
    if group.name != "scalar":
        if group.name not in templates:
            raise LibertyError(f"{path}:{group.line}: {group.kind} names the template {group.name!r}, which is not defined")
        template = templates[group.name]
    indices = []
    for number in (1, 2, 3):
        index = index_of(group, number, template, path)
        if index is None:
            break
        indices.append(index)
    variables = [template.value(f"variable_{number + 1}") if template else None for number in range(len(indices))]

    parsed = [numbers(row, path, row_line) for row, row_line in zip(rows, row_lines)]
    if not indices:
        if len(parsed) != 1 or len(parsed[0]) != 1:
            raise LibertyError(f"{path}:{line}: a table with no index must hold one value")
        return Table([], [], parsed[0][0])
    shape = [len(index) for index in indices]
    if len(indices) == 1:
        if len(parsed) != 1 or len(parsed[0]) != shape[0]:
            raise LibertyError(f"{path}:{line}: {group.kind} holds {sum(map(len, parsed))} values for an index of {shape[0]}")
        return Table(indices, variables, parsed[0])
    wanted_rows = math.prod(shape[:-1])
    if len(parsed) != wanted_rows or any(len(row) != shape[-1] for row in parsed):
        found = " + ".join(str(len(row)) for row in parsed)
        raise LibertyError(
            f"{path}:{line}: {group.kind} holds {len(parsed)} rows ({found} values) for indices of "
            f"{' x '.join(map(str, shape))}"
        )
    if len(indices) == 3:
        parsed = [parsed[start : start + shape[1]] for start in range(0, len(parsed), shape[1])]
    return Table(indices, variables, parsed)


def attach_tables(group, templates, path):
    if "values" in group.complex:
        group.table = read_table(group, templates, path)
    for child in group.groups:
        attach_tables(child, templates, path)


# FILES
def parse(text, path="<text>"):
    library = Parser(text, path).library()
    templates = {group.name: group for group in library.groups if group.kind.endswith("_template")}
    attach_tables(library, templates, path)
    return library


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read the Liberty file ({error.strerror})") from None
    return parse(text, path)
