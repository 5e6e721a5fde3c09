mod characterise;
mod config;
mod driver;
mod kit;
mod liberty;
mod limits;
mod model;
mod nets;
mod reduce;
mod report;
mod run;
mod spef;
mod spice;
mod wire;

use anyhow::Result;
use clap::{Parser, Subcommand};
use config::Config;
use std::path::{Path, PathBuf};

#[derive(Parser)]
#[command(name = "igrc", about = "Characterise sky130_fd_sc_hd cells in ngspice and write Liberty")]
struct Cli {
    #[arg(long, global = true)]
    config: Option<PathBuf>,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// read the kit's Liberty headers, models and cell netlists into build/kit
    Kit,
    /// characterise cells at corners into build/char and Liberty
    Characterise(characterise::flow::Args),
    /// ngspice processes, simulations and cpu time per step of a characterise run
    BenchReport { file: PathBuf },
    /// short reports of a CI run: kit median and CPU time per step
    Report {
        #[arg(long)]
        run: String,
        #[arg(long, default_value = "build/signoff/igrc/report.json")]
        signoff: PathBuf,
        #[arg(long, default_value = "build/bench/ci-steps.tsv")]
        steps: PathBuf,
        #[arg(long)]
        characterise: PathBuf,
        #[arg(long, default_value = "reports")]
        out: PathBuf,
    },
    /// second simulations of the figures that signoff compares only roughly
    Check {
        #[arg(long, default_value = "local")]
        run: String,
        #[arg(long, default_value = "build/reports")]
        out: PathBuf,
        #[arg(long, help = config::JOBS_HELP)]
        jobs: Option<usize>,
    },
    /// lay out the wires of the wire sets, extract them with Magic and write their ladders to build/wires
    Wires {
        #[arg(long, default_value = "local")]
        run: String,
        #[arg(long, help = config::JOBS_HELP)]
        jobs: Option<usize>,
        /// training or unseen, once each (both when left out)
        #[arg(long = "set")]
        sets: Vec<String>,
        #[arg(long, default_value = "build/reports")]
        out: PathBuf,
    },
    /// reduce every ladder of the wire sets with each load, write its SPEF and have OpenSTA read it
    Reduce {
        #[arg(long, default_value = "local")]
        run: String,
        #[arg(long, help = config::JOBS_HELP)]
        jobs: Option<usize>,
        /// training or unseen, once each; both when left out
        #[arg(long = "set")]
        sets: Vec<String>,
        /// driver cells whose nets are reduced, every driver when left out
        #[arg(long = "cell")]
        cells: Vec<String>,
        #[arg(long, default_value = "build/reports")]
        out: PathBuf,
    },
    /// benches that signoff runs, printing name = value lines
    Bench {
        #[command(subcommand)]
        study: Bench,
    },
    /// sweep every arc into the driver pins, fit a Thevenin driver per arc and edge and judge it into lumped loads
    Drivers(driver::models::Args),
    /// the wire check of every driver pin and corner on the unseen set, written to DIR/wire_check.md
    WireCheck {
        #[arg(long, default_value = "local")]
        run: String,
        #[arg(long, help = config::JOBS_HELP)]
        jobs: Option<usize>,
        /// driver cells to check, every driver when left out
        #[arg(long = "cell")]
        cells: Vec<String>,
        #[arg(long = "corner")]
        corners: Vec<String>,
        #[arg(long, default_value = "reports")]
        out: PathBuf,
        #[arg(long, default_value = wire::bench::LIMITS)]
        limits: PathBuf,
    },
    /// solver, settle, CPU and Elmore studies of the wire decks on the ladders in build/wires
    WireStudy {
        /// solver, cpu, earlier-solver, elmore, settle or every-driver
        study: String,
        /// decks run side by side in every-driver, 0 for one per core
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// the whole flow on the built-in defaults (or --config): kit, characterise, wires, reduce, drivers and the wire check
    Run {
        #[arg(long, default_value = "local")]
        run: String,
        #[arg(long, help = config::JOBS_HELP)]
        jobs: Option<usize>,
    },
}

#[derive(Subcommand)]
enum Bench {
    /// gate 1 of the driver models of one cell at signoff's corner, against the kit's tables
    Driver(driver::bench::Args),
    /// the wire check of one driver cell at signoff's corner, with signoff's models and netlist
    Wire(wire::bench::Args),
}

fn main() {
    let cli = Cli::parse();
    if let Err(error) = end_children_on_failure().and_then(|_| dispatch(cli)) {
        run::end_children();
        eprintln!("igrc: {error:#}");
        std::process::exit(1);
    }
}

fn end_children_on_failure() -> Result<()> {
    let report = std::panic::take_hook();
    std::panic::set_hook(Box::new(move |info| {
        run::end_children();
        report(info);
    }));
    run::end_children_on_signals()
}

fn dispatch(cli: Cli) -> Result<()> {
    let mut config = Config::load(cli.config.as_deref())?;
    let command_line = std::env::args().collect::<Vec<_>>().join(" ");
    match cli.command {
        Command::Kit => kit::run(&config),
        Command::Characterise(args) => {
            if let Some(jobs) = args.jobs {
                config.jobs = jobs;
            }
            let pairs = characterise::flow::pairs(&config, &args)?;
            let folder = run::claim(&config.build_dir(), &args.run)?;
            run::show_progress();
            characterise::flow::characterise(&config, &args, &pairs, &command_line, &folder)
        }
        Command::BenchReport { file } => {
            print!("{}", characterise::bench::report(&file)?);
            Ok(())
        }
        Command::Report { run, signoff, steps, characterise, out } => report::ci(&config, &run, &signoff, &steps, &characterise, &out),
        Command::Check { run, out, jobs } => {
            if let Some(jobs) = jobs {
                config.jobs = jobs;
            }
            let folder = run::claim(&config.build_dir(), &run)?;
            characterise::check::check(&config, &run, &out, &folder)
        }
        Command::Wires { run, jobs, sets, out } => {
            if let Some(jobs) = jobs {
                config.jobs = jobs;
            }
            wire::command(&config, &sets, &run, &out)
        }
        Command::Reduce { run, jobs, sets, cells, out } => {
            if let Some(jobs) = jobs {
                config.jobs = jobs;
            }
            nets::command(&mut config, &sets, &cells, &run, &out)
        }
        Command::Bench { study: Bench::Driver(args) } => driver::bench::run(&config, &args),
        Command::Drivers(args) => driver::models::command(&mut config, &args),
        Command::Bench { study: Bench::Wire(args) } => {
            config.jobs = args.jobs;
            wire::bench::run(&config, &args)
        }
        Command::WireStudy { study, jobs } => {
            if let Some(jobs) = jobs {
                config.jobs = jobs;
            }
            wire::study::run(&config, &study)
        }
        Command::WireCheck { run, jobs, cells, corners, out, limits } => {
            if let Some(jobs) = jobs {
                config.jobs = jobs;
            }
            let selection = wire::wire_check::select(&config, &cells, &corners)?;
            let folder = run::claim(&config.build_dir(), &run)?;
            wire::wire_check::run(&config, &selection, &run, &folder, &out, &limits)
        }
        Command::Run { run, jobs } => {
            if let Some(jobs) = jobs {
                config.jobs = jobs;
            }
            let args = characterise::flow::Args { cells: vec![], corners: vec![], pairs: vec![], out: None, merge: true, run: run.clone(), jobs };
            let pairs = characterise::flow::pairs(&config, &args)?;
            let selection = wire::wire_check::select(&config, &[], &[])?;
            let limits = limits::Limits::read(Path::new(limits::LIMITS))?;
            let folder = run::claim(&config.build_dir(), &run)?;
            kit::run(&config)?;
            run::show_progress();
            characterise::flow::characterise(&config, &args, &pairs, &command_line, &folder)?;
            wire::run(&config, &[], &run, &folder, Path::new("reports"))?;
            nets::run(&config, &[], &run, Path::new("reports"), reduce::bench::benchmark)?;
            driver::models::run(&config, &pairs, &run, &folder, &limits, Path::new("reports"), None)?;
            wire::wire_check::run(&config, &selection, &run, &folder, Path::new("reports"), Path::new(wire::bench::LIMITS))
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_command_that_runs_ngspice_takes_jobs_and_run() {
        for command in ["characterise", "check", "run", "wires", "reduce", "wire-check", "drivers"] {
            let cli = Cli::try_parse_from(["igrc", command, "--jobs", "2", "--run", "local"]).unwrap();
            let jobs = match cli.command {
                Command::Characterise(args) => args.jobs,
                Command::Drivers(args) => args.jobs,
                Command::Check { jobs, .. }
                | Command::Run { jobs, .. }
                | Command::Wires { jobs, .. }
                | Command::Reduce { jobs, .. }
                | Command::WireCheck { jobs, .. } => jobs,
                _ => None,
            };
            assert_eq!(jobs, Some(2), "{command}");
        }
    }
}
