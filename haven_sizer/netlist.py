from pathlib import Path

import jinja2

from . import sizing as sizing_mod
from . import spec as spec_mod


def um(value):
    """Print a length in um on the 1 nm grid, without trailing zeros (48.0 -> '48', 0.13 -> '0.13')."""
    text = f"{round(float(value), 3):.3f}".rstrip("0").rstrip(".")
    return text


# The engine's own Jinja2 helpers (measure.jinja), imported by any block's benches.
ENGINE_TEMPLATES = Path(__file__).resolve().parent / "templates"


def environment(folder):
    """A Jinja2 environment on folder; the block's templates/ folder is searched too, so a bench
    imports the lists a cell template keeps there (files not ending in .j2 are not rendered)."""
    folder = Path(folder)
    search = [str(folder)]
    shared = folder.parent / "templates"
    if shared.is_dir() and shared.resolve() != folder.resolve():
        search.append(str(shared))
    search.append(str(ENGINE_TEMPLATES))
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(search),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    env.globals["um"] = um
    return env


def render_folder(folder, context, out_dir):
    """Render every *.j2 in folder into out_dir; return the written paths."""
    folder = Path(folder)
    out_dir = Path(out_dir)
    templates = sorted(folder.glob("*.j2"))
    if not templates:
        raise FileNotFoundError(f"{folder}: no Jinja2 templates (*.j2)")
    out_dir.mkdir(parents=True, exist_ok=True)
    env = environment(folder)
    written = []
    for template in templates:
        text = env.get_template(template.name).render(**context)
        target = out_dir / template.name[: -len(".j2")]
        target.write_text(text)
        written.append(target)
    return written


def project_root(block_dir):
    """The project's root: blocks/BLOCK lies two folders below it."""
    return Path(block_dir).resolve().parent.parent


def render_block(block_dir, build_dir):
    """Render a block's templates/, benches/ and hand/ (*.j2) into build_dir's netlists/,
    benches/ and hand/, with the sizing as context and `spec`, the block's specification, so a
    template takes a frequency or a port impedance from the table and never retypes it."""
    block_dir = Path(block_dir)
    build_dir = Path(build_dir)
    context = sizing_mod.load(block_dir / "sizing.yaml")
    context["spec"] = spec_mod.load(project_root(block_dir) / "signoff"
                                    / f"{context['block']}.limits.toml")
    written = render_folder(block_dir / "templates", context, build_dir / "netlists")
    for folder, target in (("benches", "benches"), ("hand", "hand")):
        if any((block_dir / folder).glob("*.j2")):
            written += render_folder(block_dir / folder, context, build_dir / target)
    return written
