import os


def locate(name):
    # a relative name is looked up in the run's own folder first
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or os.path.isabs(name):
        return name
    candidate = os.path.join(folder, name)
    if os.path.exists(candidate) or not os.path.exists(name):
        return candidate
    return name


def read_lines(name):
    path = locate(name)
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read the file ({error.strerror})") from None
    if not lines:
        raise ValueError(f"{path}: empty file")
    return path, lines
