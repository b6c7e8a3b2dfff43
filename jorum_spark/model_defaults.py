"""Write the model bench's fitted card into the Verilog-A model's parameter defaults"""

import math
import re
import sys
from pathlib import Path

PARAMETER = re.compile(r"^(\s*parameter real (\w+) = )([-+0-9.eE]+)(.*)$")
CARD_PAIR = re.compile(r"(\w+)=([-+0-9.eE]+)")


def read_card(text):
    """{name: value} from the .model card that the model bench writes."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith(".model channel_model_fit channel_model"):
        raise ValueError("not a model card of the model bench")
    values = {}
    for line in lines[1:]:
        if not line.startswith("+"):
            raise ValueError(f"not a continuation line of the card: {line[:60]!r}")
        for name, value in CARD_PAIR.findall(line):
            values[name] = float(value)
    if not values:
        raise ValueError("the card holds no parameter")
    return values


def engineering(value):
    """value to four digits, with an exponent that is a multiple of three outside 0.01 to 1000."""
    if value == 0 or 0.01 <= abs(value) < 1000:
        return f"{value:.4g}"
    exponent = math.floor(math.log10(abs(value)) / 3) * 3
    mantissa = float(f"{value / 10 ** exponent:.4g}")
    if abs(mantissa) >= 1000:
        mantissa, exponent = mantissa / 1000, exponent + 3
    return f"{mantissa:.4g}e{exponent}"


def write_defaults(source, values):
    """The model source with each parameter in values as its default; the comments keep their column."""
    done, lines = set(), []
    for line in source.splitlines():
        found = PARAMETER.match(line)
        if found and found[2] in values:
            head, name, _, tail = found.groups()
            declaration, comment = (tail.split("//", 1) + [None])[:2]
            text = head + engineering(values[name]) + declaration.rstrip()
            if comment is not None:
                column = line.index("//")
                text = (text.ljust(column) if len(text) < column else text + " ") + "//" + comment
            line = text
            done.add(name)
        lines.append(line)
    missing = sorted(set(values) - done)
    if missing:
        raise ValueError(f"the model has no parameter {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m jorum_spark.model_defaults MODEL_CARD MODEL_VA", file=sys.stderr)
        return 2
    card, target = (Path(argument) for argument in arguments)
    try:
        values = read_card(card.read_text())
        text = write_defaults(target.read_text(), values)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    print(f"wrote {len(values)} defaults from {card} into {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
