# Project configuration files

import tomllib


class InputError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}")


def tables(path, root):
    """Return a configuration and the files it includes, each included file before its includer."""
    data = read_toml(path)
    included = data.get("include", [])
    found = []
    for name in [included] if isinstance(included, str) else included:
        found += tables(root / name, root)
    return found + [data]
