import ast

from conftest import ROOT


def modules(root, package):
    """Every module of a package under root, by its dotted name, with its file."""
    found = {}
    for path in sorted((root / package).rglob("*.py")):
        parts = path.relative_to(root).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        found[".".join(parts)] = path
    return found


def imported(name, path, known):
    """The modules of known that one module imports, at its top or inside a function.

    A name taken from a package counts as its submodule where one of that name exists, else as
    the package itself. Importing a submodule also runs its package's __init__, but that edge is
    left out, because every package whose __init__ imports its own submodules would otherwise
    close a circle.
    """
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parts = package.split(".")
                parts = parts[:len(parts) - node.level + 1]
                base = ".".join(parts + [base] if base else parts)
            for alias in node.names:
                child = f"{base}.{alias.name}"
                found.add(child if child in known else base)
    return {target for target in found if target in known and target != name}


def import_graph(root, package):
    known = modules(root, package)
    return {name: imported(name, path, known) for name, path in known.items()}


def circle(graph):
    """One import circle as its modules in order, the first repeated at the end; or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        trail.append(name)
        for target in sorted(graph[name]):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail)
                if found:
                    return found
        trail.pop()
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name, [])
            if found:
                return found
    return None


def write_package(root, sources):
    for name, text in sources.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def test_no_module_of_bortune_imports_one_that_imports_it_back():
    found = circle(import_graph(ROOT, "bortune"))
    assert found is None, " -> ".join(found)


def test_measure_does_not_import_the_emitter():
    graph = import_graph(ROOT, "bortune")
    assert not {name for name in graph["bortune.measure"] if name.startswith("bortune.emit")}


def test_a_circle_through_an_import_inside_a_function_is_found(tmp_path):
    write_package(tmp_path, {
        "small/__init__.py": "",
        "small/a.py": "from small import b\n",
        "small/b.py": "def late():\n    from small.a import value\n    return value\n",
        "small/c.py": "from . import a\n"})
    assert circle(import_graph(tmp_path, "small")) == ["small.a", "small.b", "small.a"]


def test_a_package_that_imports_its_own_submodules_is_no_circle(tmp_path):
    write_package(tmp_path, {
        "small/__init__.py": "from small.a import value\n",
        "small/a.py": "from small import b\nvalue = b.value\n",
        "small/b.py": "import math\n\nvalue = math.pi\n",
        "small/inner/__init__.py": "",
        "small/inner/c.py": "from .. import a\nfrom ..b import value\n"})
    graph = import_graph(tmp_path, "small")
    assert graph["small.inner.c"] == {"small.a", "small.b"}
    assert circle(graph) is None


def test_the_project_file_lists_every_package():
    import tomllib

    listed = tomllib.loads((ROOT / "pyproject.toml").read_text())["tool"]["setuptools"]["packages"]
    found = sorted(".".join(path.parent.relative_to(ROOT).parts)
                   for path in (ROOT / "bortune").rglob("__init__.py"))
    assert sorted(listed) == found
