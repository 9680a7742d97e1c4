# ----------------------------------------------------------------------------
# test_imports.py  the package's modules import in one direction
# ----------------------------------------------------------------------------
import ast

from conftest import ROOT

PACKAGE = ROOT / "skydsa"


def own_imports(path):
    """Modules of the package that a module imports, by their file names."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            names = [node.module.split(".")[0]] if node.module else [alias.name for alias in node.names]
            found.update(name for name in names if (PACKAGE / f"{name}.py").is_file())
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("skydsa."):
            found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("skydsa."))
    return found


def test_no_module_imports_one_that_imports_it_back():
    graph = {path.stem: own_imports(path) for path in PACKAGE.glob("*.py")}
    assert graph["model"] >= {"model_states", "names"} and "model" in graph["model_bench"]
    for start in graph:
        reached, waiting = set(), list(graph[start])
        while waiting:
            name = waiting.pop()
            if name not in reached:
                reached.add(name)
                waiting += graph.get(name, ())
        assert start not in reached, f"{start} imports itself back"


def test_the_command_lives_where_python_m_runs_it():
    tree = ast.parse((PACKAGE / "model.py").read_text())
    assert "main" in {node.name for node in tree.body if isinstance(node, ast.FunctionDef)}
    assert "main" not in {node.name for node in ast.parse((PACKAGE / "model_states.py").read_text()).body
                          if isinstance(node, ast.FunctionDef)}
