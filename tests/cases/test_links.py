"""Local links in the documents"""

import posixpath
import re
import subprocess
from pathlib import Path
from urllib.parse import unquote

import pytest

ROOT = Path(__file__).resolve().parents[2]

FENCE = re.compile(r"^ {0,3}(`{3,}|~{3,}).*?(?:^ {0,3}\1[`~]*[ \t]*$|\Z)", re.M | re.S)
CODE_SPAN = re.compile(r"(`+)(?!`).+?(?<!`)\1(?!`)", re.S)
MARKDOWN_LINKS = (
    # Inline links and images, target in angle brackets or bare, with an optional title
    re.compile(r"!?\[(?:[^\[\]]|\[[^\[\]]*\])*\]\(\s*(<[^>\n]*>|(?:[^\s()]|\([^\s()]*\))+)(?:\s+(?:\"[^\"]*\"|'[^']*'|\([^)]*\)))?\s*\)"),
    re.compile(r"^ {0,3}\[[^\]\n]+\]:[ \t]*(<[^>\n]*>|\S+)", re.M),
    re.compile(r"<(?:img|a|source)\b[^>]*?\b(?:src|href)\s*=\s*[\"']([^\"']*)[\"']", re.I),
)
INLINE_LITERAL = re.compile(r"``.+?``", re.S)
RST_LINKS = (
    re.compile(r"(?:^|\s)\.\.[ \t]+(?:image|figure|include|literalinclude)::[ \t]*(\S+)"),
    re.compile(r"^[ \t]*\.\.[ \t]+_[^:\n]+:[ \t]*(\S+)", re.M),
    # Hyperlinks with an embedded target; a target that ends in _ names another target
    re.compile(r"`[^`<]*<([^>`]*[^>`_])>`__?"),
)
LITERAL_DIRECTIVE = re.compile(r"^[ \t]*\.\.[ \t]+(?:code|code-block|sourcecode|parsed-literal)::")
SCHEME = re.compile(r"^(?:[a-zA-Z][a-zA-Z0-9+.-]*:|//)")


def blank(text, span):
    """The text with a span replaced by spaces, its line breaks kept."""
    start, stop = span
    return text[:start] + re.sub(r"[^\n]", " ", text[start:stop]) + text[stop:]


def rst_literal_blocks(text):
    """Blank each literal block: the indented lines after a paragraph ending in :: or a code directive."""
    lines = text.split("\n")
    inside, indent = False, 0
    for number, line in enumerate(lines):
        depth = len(line) - len(line.lstrip())
        if inside:
            if not line.strip() or depth > indent:
                lines[number] = " " * len(line)
                continue
            inside = False
        stripped = line.rstrip()
        directive = stripped.lstrip().startswith("..")
        if LITERAL_DIRECTIVE.match(line) or stripped.endswith("::") and not directive:
            inside, indent = True, depth
    return "\n".join(lines)


def links(text, kind):
    """Each link target with its line number, code left out."""
    if kind == "md":
        patterns, masks = MARKDOWN_LINKS, (FENCE, CODE_SPAN)
    else:
        patterns, masks = RST_LINKS, (INLINE_LITERAL,)
        text = rst_literal_blocks(text)
    for mask in masks:
        for found in list(mask.finditer(text)):
            text = blank(text, found.span())
    found = []
    for pattern in patterns:
        for match in pattern.finditer(text):
            target = match[1].strip()
            if target.startswith("<") and target.endswith(">"):
                target = target[1:-1].strip()
            found.append((text.count("\n", 0, match.start(1)) + 1, target))
    return sorted(found)


def resolves(document, target, files, folders):
    """Whether a local target names a file or a folder of the repository; other targets pass."""
    if not target or target.startswith("#") or SCHEME.match(target):
        return True
    path = unquote(re.split(r"[#?]", target, maxsplit=1)[0])
    if not path:
        return True
    base = "" if path.startswith("/") else posixpath.dirname(document)
    place = posixpath.normpath(posixpath.join(base, path.lstrip("/")))
    if place == ".." or place.startswith("../"):
        return False
    return place in files or place in folders


def tracked():
    done = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 0, f"git ls-files failed: {done.stderr.strip()}"
    files = {name for name in done.stdout.split("\0") if name}
    folders = {posixpath.dirname(name) for name in files}
    for folder in list(folders):
        while folder:
            folder = posixpath.dirname(folder)
            folders.add(folder)
    return files, folders - {""}


def broken(documents, files, folders):
    found = []
    for document in documents:
        text = (ROOT / document).read_text()
        kind = "rst" if document.endswith(".rst") else "md"
        found += [f"{document}:{line}: {target}" for line, target in links(text, kind)
                  if not resolves(document, target, files, folders)]
    return found


# Link finding

MARKDOWN = """# Title

See [the model](model/README.md) and ![a plot](doc/plots/a.png "A plot").
A [section](doc/guide.md#timing), an [anchor](#usage), a [site](https://example.com/x.md)
and a [reference][guide] with an <img src="doc/plots/b.png" alt="b">.

[guide]: <doc/guide with space.md>

`[not a link](in/code.md)` and

```
![not an image](in/fence.png)
```
"""

RST = """Title
=====

.. image:: plots/a.png
   :width: 50%

See `the guide <guide.md#timing>`_ and `a site <https://example.com>`__,
a `named reference <other_>`_ and ``not `a link <in/literal.md>`_``.

.. _other: ../README.md

Example::

   .. image:: in/literal.png

.. code-block:: text

   `link <in/code.md>`_

.. list-table::

   * - .. figure:: plots/b.png
"""


def test_markdown_links_are_found():
    assert links(MARKDOWN, "md") == [
        (3, "doc/plots/a.png"), (3, "model/README.md"), (4, "#usage"), (4, "doc/guide.md#timing"),
        (4, "https://example.com/x.md"), (5, "doc/plots/b.png"), (7, "doc/guide with space.md"),
    ]


def test_rst_links_are_found():
    assert links(RST, "rst") == [(4, "plots/a.png"), (7, "guide.md#timing"), (7, "https://example.com"),
                                 (10, "../README.md"), (22, "plots/b.png")]


def test_targets_resolve_against_the_document():
    files = {"README.md", "doc/guide.md", "doc/plots/a.png"}
    folders = {"doc", "doc/plots"}
    assert resolves("doc/datasheet.md", "plots/a.png", files, folders)
    assert resolves("doc/datasheet.md", "guide.md#timing", files, folders)
    assert resolves("doc/datasheet.md", "../README.md", files, folders)
    assert resolves("doc/datasheet.md", "/doc/guide.md", files, folders)
    assert resolves("README.md", "doc/plots/", files, folders)
    assert resolves("README.md", "#usage", files, folders)
    assert resolves("README.md", "mailto:someone@example.com", files, folders)
    assert not resolves("README.md", "plots/a.png", files, folders)
    assert not resolves("doc/datasheet.md", "plots/b.png", files, folders)
    assert not resolves("README.md", "../outside.md", files, folders)
    assert not resolves("README.md", "doc/guide%20two.md", files, folders)


# The project's documents

def test_every_local_link_resolves():
    files, folders = tracked()
    documents = ["README.md"] + sorted(name for name in files if name.startswith("doc/") and name.endswith((".md", ".rst")))
    assert "README.md" in files and len(documents) > 1, "no documents found"
    found = broken(documents, files, folders)
    if found:
        pytest.fail(f"{len(found)} local link{'s' * (len(found) > 1)} name no file of the repository:\n" + "\n".join(found))
