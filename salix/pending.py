import fnmatch
import re
import sys
import tomllib
from pathlib import Path

ACCURACY_CHECKS = ("arcs", "reference")
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(Exception):
    pass


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line)
        if not match or match[1].count(":") < 1:
            raise PendingError(f"{path}:{number}: a row is KEY then a reason, got '{line.strip()}'")
        rows.append((number, match[1], match[2].strip()))
    return rows


def names_accuracy(key, limits):
    """True when the key can cover an accuracy check, a blanket NAME:* or spec:* included."""
    parts = key.split(":")
    check = parts[1]
    if any(fnmatch.fnmatchcase(name, check) for name in ACCURACY_CHECKS):
        return True
    if not fnmatch.fnmatchcase("spec", check):
        return False
    return len(parts) < 3 or any(fnmatch.fnmatchcase(row, parts[2]) for row in limits)


def accuracy_rows(rows, limits):
    return [(number, key, reason) for number, key, reason in rows
            if names_accuracy(key, limits) and not reason.startswith("tool:")]


def spec_rows(paths):
    names = []
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except tomllib.TOMLDecodeError as error:
            raise PendingError(f"{path}: {error}") from None
        names += [row["name"] for row in data.get("spec", [])]
    return names


def unincluded(limits_paths):
    """Each limits file that no configuration beside it (signoff/NAME.toml for NAME.limits.toml) includes."""
    found = []
    for path in map(Path, limits_paths):
        if not path.name.endswith(".limits.toml"):
            raise PendingError(f"{path} is not a NAME.limits.toml file")
        config = path.with_name(path.name[:-len(".limits.toml")] + ".toml")
        if not config.is_file():
            found.append(f"{path} has no configuration {config} to include it")
            continue
        try:
            include = tomllib.loads(config.read_text()).get("include", [])
        except tomllib.TOMLDecodeError as error:
            raise PendingError(f"{config}: {error}") from None
        included = [include] if isinstance(include, str) else include
        if not any(Path(entry) == path for entry in included):
            found.append(f"{config} does not include {path}")
    return found


def main(argv=None):
    arguments = argv if argv is not None else sys.argv[1:]
    if not arguments:
        print("usage: python -m salix.pending PENDING LIMITS...", file=sys.stderr)
        return 2
    try:
        rows = read_rows(arguments[0])
        limits = spec_rows(arguments[1:])
        lone = unincluded(arguments[1:])
    except (PendingError, OSError) as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    print(f"signoff/pending: {len(rows)} open rows")
    for number, key, reason in rows:
        print(f"  {key}  {reason}")
    bad = accuracy_rows(rows, limits)
    for number, key, reason in bad:
        print(f"pending: line {number} names an accuracy check ({key}); leave the part out and list it instead",
              file=sys.stderr)
    for text in lone:
        # signoff lock passes a limits file that no configuration includes, so its rows would go unjudged
        print(f"pending: {text}", file=sys.stderr)
    return 1 if bad or lone else 0


if __name__ == "__main__":
    sys.exit(main())
