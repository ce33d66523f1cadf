use anyhow::{bail, Context, Result};
use clap::{Parser, Subcommand};
use mesquite::files::write_atomically;
use mesquite::inputs::kit::Kit;
use mesquite::inputs::lookup::Tables;
use mesquite::inputs::spec::Spec;
use mesquite::layout::gds::check_file_size;
use mesquite::layout::{generate, Drawn, DRAWN};
use mesquite::netlist::{self, UNDRAWN};
use mesquite::sizing::Sizing;
use mesquite::{compare, solver};
use std::path::{Path, PathBuf};

#[derive(Parser)]
#[command(name = "mesquite", about = "Sizing tool for analog blocks on IHP SG13G2")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Build gm/ID tables with ngspice on the installed kit
    Tables {
        #[arg(long, default_value = "ihp-sg13g2")]
        kit: String,
        #[arg(long, default_value = "tests/cases/tables")]
        out: PathBuf,
        /// Folder that holds one folder for each ngspice run
        #[arg(long, default_value = "build/tables")]
        runs: PathBuf,
        /// Concurrent ngspice runs; every core when not given
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Size the regulator from its specification and the tables
    Size {
        spec: PathBuf,
        #[arg(long, default_value = "tests/cases/tables")]
        tables: PathBuf,
        /// Folder for sizing.toml and prediction.toml
        #[arg(long, default_value = "build/ldo")]
        out: PathBuf,
    },
    /// Write each cell's SPICE subcircuit
    Netlist {
        #[command(flatten)]
        cells: CellArgs,
        #[arg(long, default_value = "cells")]
        out: PathBuf,
    },
    /// Draw each cell into its own GDS file
    Layout {
        #[command(flatten)]
        cells: CellArgs,
        #[arg(long, default_value = "build/gds")]
        out: PathBuf,
    },
    /// Merge the cells' GDS files into the regulator's
    Merge,
    /// Write each cell's LEF abstract
    Lef,
    /// Write the regulator's Verilog-A model
    Veriloga,
    /// Write the regulator's datasheet
    Datasheet,
    /// Hold the predictions against the figures of the last sign-off run
    Compare {
        #[arg(long, default_value = "build/ldo/prediction.toml")]
        prediction: PathBuf,
        /// The run's report; its spec folder beside it holds values.csv and the loop runs
        #[arg(long, default_value = "build/signoff/ldo/report.json")]
        report: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
}

#[derive(clap::Args)]
struct CellArgs {
    /// Sizing that `mesquite size` wrote
    #[arg(long, default_value = "build/ldo/sizing.toml")]
    sizing: PathBuf,
    /// Cell to write; every cell when none is named
    #[arg(long = "cell")]
    cells: Vec<String>,
}

fn main() {
    let cli = Cli::parse();
    if let Err(error) = run(cli.command) {
        eprintln!("mesquite: error: {error:#}");
        std::process::exit(1);
    }
}

fn run(command: Command) -> Result<()> {
    match command {
        Command::Layout { cells, out } => layout(&cells, &out),
        Command::Netlist { cells, out } => netlist(&cells, &out),
        Command::Tables { kit, out, runs, jobs } => tables(&kit, &out, &runs, jobs),
        Command::Size { spec, tables, out } => size(&spec, &tables, &out),
        Command::Merge => not_built("merge", "layout_generator"),
        Command::Lef => not_built("lef", "lef_writer"),
        Command::Veriloga => not_built("veriloga", "veriloga_model"),
        Command::Datasheet => not_built("datasheet", "datasheet"),
        Command::Compare { prediction, report, pending } => compare(&prediction, &report, &pending),
    }
}

fn not_built(step: &str, part: &str) -> Result<()> {
    bail!("`mesquite {step}` is not built yet (signoff/pending, build:part:{part})")
}

/// Draws every requested cell in memory, so that a bad request writes nothing.
fn draw_all(args: &CellArgs) -> Result<Vec<Drawn>> {
    let sizing = Sizing::read(&args.sizing)?;
    let kit = Kit::open(&sizing.kit)?;
    let names: Vec<String> = if args.cells.is_empty() {
        DRAWN.iter().map(|c| c.to_string()).collect()
    } else {
        args.cells.clone()
    };
    let mut drawn = Vec::new();
    for name in &names {
        let cell = generate(name, &sizing, &kit).with_context(|| format!("drawing {name}"))?;
        let off = cell.library.off_grid(kit.grid_nm);
        if !off.is_empty() {
            bail!("{name} has {} coordinates off the {} nm grid, first {}", off.len(), kit.grid_nm, off[0]);
        }
        drawn.push(cell);
    }
    Ok(drawn)
}

fn layout(args: &CellArgs, out: &Path) -> Result<()> {
    if let Some(cell) = args.cells.iter().find(|c| UNDRAWN.contains(&c.as_str())) {
        bail!("{cell} is not drawn yet (signoff/pending, build:part:layout_generator); only its subcircuit is written");
    }
    let drawn = draw_all(args)?;
    let mut files = Vec::new();
    for cell in &drawn {
        let bytes = cell.library.to_bytes()?;
        check_file_size(&cell.library.top.name, &bytes)?;
        files.push((out.join(format!("{}.gds", cell.library.top.name)), bytes));
    }
    for (path, bytes) in files {
        write_atomically(&path, &bytes)?;
        println!("wrote {} ({} bytes)", path.display(), bytes.len());
    }
    Ok(())
}

/// Writes the drawn cells' subcircuits as their layouts hold them, then the other cells from
/// the sizing; every cell is built in memory first, so that a bad sizing writes nothing.
fn netlist(args: &CellArgs, out: &Path) -> Result<()> {
    let drawn_only = CellArgs {
        sizing: args.sizing.clone(),
        cells: args.cells.iter().filter(|c| !UNDRAWN.contains(&c.as_str())).cloned().collect(),
    };
    let drawn = if args.cells.is_empty() || !drawn_only.cells.is_empty() { draw_all(&drawn_only)? } else { Vec::new() };
    let mut subcircuits: Vec<_> = drawn.into_iter().map(|d| d.subcircuit).collect();
    let sizing = Sizing::read(&args.sizing)?;
    for name in UNDRAWN {
        if args.cells.is_empty() || args.cells.iter().any(|c| c == name) {
            subcircuits.push(netlist::subcircuit(name, &sizing).with_context(|| format!("writing {name}"))?);
        }
    }
    for subcircuit in &subcircuits {
        let path = out.join(format!("{}.spice", subcircuit.name));
        write_atomically(&path, subcircuit.to_spice().as_bytes())?;
        println!("wrote {}", path.display());
    }
    Ok(())
}

fn tables(kit: &str, out: &Path, runs: &Path, jobs: Option<usize>) -> Result<()> {
    let kit = Kit::open(kit)?;
    let jobs = match jobs {
        Some(0) => bail!("--jobs must be at least 1"),
        Some(jobs) => jobs,
        None => std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
    };
    let start = std::time::Instant::now();
    let count = mesquite::inputs::tables::build(&kit, out, runs, jobs)?;
    println!(
        "wrote {count} tables into {} from {count} ngspice runs on {jobs} workers in {:.1} s",
        out.display(),
        start.elapsed().as_secs_f64()
    );
    Ok(())
}

// Both inputs are read and checked before the solver, so that a bad specification or table
// stops here and leaves build/ldo as it was.
fn size(spec_path: &Path, tables: &Path, out: &Path) -> Result<()> {
    let spec = Spec::read(spec_path, Path::new("."))?;
    Kit::open(&spec.kit)?;
    let tables = Tables::read(tables)?;
    println!(
        "read the specification {} ({} rows, each equal to {}) and the tables in {}",
        spec.name,
        spec.rows.len(),
        spec.limits.display(),
        tables.folder.display()
    );
    let solution = solver::size(&spec, &tables)?;
    print!("{}", solution.report);
    let header = format!(
        "# generated by `mesquite size {}` from the tables in {}; do not edit\n",
        spec_path.display(),
        tables.folder.display()
    );
    let sizing = header.clone() + &solution.sizing.to_toml()?;
    Sizing::parse(&sizing).context("the solver's own sizing does not read back")?;
    let prediction = header + &toml::to_string(&solution.prediction)?;
    let sizing_path = out.join("sizing.toml");
    let prediction_path = out.join("prediction.toml");
    write_atomically(&sizing_path, sizing.as_bytes())?;
    write_atomically(&prediction_path, prediction.as_bytes())?;
    println!("wrote {} and {}", sizing_path.display(), prediction_path.display());
    Ok(())
}

// A judged failure ends with the verdict line on stdout rather than an error, so that the table
// and every failing pair stay in one place.
fn compare(prediction: &Path, report: &Path, pending: &Path) -> Result<()> {
    let comparison = compare::run(prediction, report, pending)?;
    println!("compare: {} against {}, whose spec check is {}", prediction.display(), report.display(), comparison.spec_status);
    print!("{}", comparison.table());
    for line in comparison.failures() {
        println!("{line}");
    }
    println!("{}", comparison.verdict_line());
    if comparison.failed() {
        std::process::exit(1);
    }
    Ok(())
}
