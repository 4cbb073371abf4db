use std::collections::BTreeMap;
use std::io::Write;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Args, Parser, Subcommand};

use nipcharge::bench::{self, sta::Constraints, yosys::Script, Design};
use nipcharge::discover;
use nipcharge::files;
use nipcharge::kit::{Kit, LIBERTY_CORNERS};
use nipcharge::liberty::{self, Library};
use nipcharge::netlist::cdl;
use nipcharge::study::{findings, loadclaim};
use nipcharge::netlist::spice::read_cell;
use nipcharge::qcrit::deck::Models;
use nipcharge::qcrit::replay::{default_table, Replay};
use nipcharge::qcrit::scan::{scan_targets, Scan};
use nipcharge::qcrit::table::{self, pins_text};
use nipcharge::qcrit::{self, Condition, History, Kind, Row, Settings, Target};
use nipcharge::sim::pool::{Job, Pool};
use nipcharge::timing::axes::GridFile;
use nipcharge::timing::characterise::{characterise, Axes, Characterised};
use nipcharge::timing::constraint::Start;
use nipcharge::timing::{unseen, Bench, Electrical};
use nipcharge::{Error, Result};

#[derive(Parser)]
#[command(name = "nipcharge", about = "Soft-error critical charge of SG13G2 storage cells from the kit netlist")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Args, Clone)]
struct Common {
    /// Kit name
    #[arg(long, default_value = "ihp-sg13g2")]
    kit: String,
    /// Root of the process kits (default: $PDK_ROOT)
    #[arg(long)]
    pdk_root: Option<PathBuf>,
    /// Build folder
    #[arg(long, default_value = "build")]
    build: PathBuf,
    /// Deck templates
    #[arg(long, default_value = "decks")]
    decks: PathBuf,
}

impl Common {
    fn kit(&self) -> Result<Kit> {
        Kit::locate(self.pdk_root.as_deref(), std::env::var_os("PDK_ROOT"), &self.kit)
    }

    fn build_dir(&self) -> Result<PathBuf> {
        std::fs::create_dir_all(&self.build)?;
        Ok(std::fs::canonicalize(&self.build)?)
    }

    fn absolute(&self) -> Result<(PathBuf, PathBuf)> {
        std::fs::create_dir_all(&self.build)?;
        let build = std::fs::canonicalize(&self.build)?;
        let decks = std::fs::canonicalize(&self.decks).map_err(|e| Error(format!("{}: {e}", self.decks.display())))?;
        Ok((build, decks))
    }
}

#[derive(Args, Clone)]
struct Strike {
    /// Pulse rise time constant, ps
    #[arg(long, default_value_t = 10.0)]
    tau_rise_ps: f64,
    /// Pulse fall time constant, ps
    #[arg(long, default_value_t = 100.0)]
    tau_fall_ps: f64,
    /// Load on the data output, fF
    #[arg(long, default_value_t = 10.0)]
    load_ff: f64,
    /// Largest time step of the first history and the scan, ps
    #[arg(long, default_value_t = 5.0)]
    step_cap_ps: f64,
    /// Largest time step of the clocked histories, ps
    #[arg(long, default_value_t = 2000.0)]
    clocked_step_cap_ps: f64,
    /// Bracket width at which the bisection stops, fC
    #[arg(long, default_value_t = 0.1)]
    step_fc: f64,
    /// Relative tolerance on the option line
    #[arg(long, default_value = "1e-4")]
    reltol: String,
}

impl Strike {
    fn settings(&self) -> Result<Settings> {
        let strike = Settings::with_strike(self.tau_rise_ps, self.tau_fall_ps, self.load_ff)?;
        Ok(Settings {
            step_cap: self.step_cap_ps * 1e-12,
            clocking: qcrit::history::Clocking { step_cap: self.clocked_step_cap_ps * 1e-12, ..strike.clocking.clone() },
            step: self.step_fc,
            options: strike.options.replace("reltol=1e-4", &format!("reltol={}", self.reltol)),
            ..strike
        })
    }
}

#[derive(Subcommand)]
enum Command {
    /// Find storage loops, pin roles and sensitising states; write build/discover and build/netlist
    Discover(DiscoverArgs),
    /// Bisect the critical charge of every sensitised node and state; write build/qcrit
    Qcrit(QcritArgs),
    /// Compare the discovered function and arcs with the shipped Liberty; write the findings file
    Findings(FindingsArgs),
    /// Replay every table row of one condition and run the storage scan; print signoff figures
    Replay(ReplayArgs),
    /// Test the load claim: Qcrit and clock-to-Q from a state saved at the smallest Q load
    /// against full histories over the load axis; write build/loadclaim and the report
    Loadclaim(LoadclaimArgs),
    /// Map the test design with each library; print the mapping bench's figures
    Mapping(MappingArgs),
    /// Time the mapped test design in OpenSTA and in ngspice; print the paths bench's figures
    Paths(PathsArgs),
    /// Merge the per-cell Liberty files of one corner under the header of its shipped library
    Merge(MergeArgs),
    /// Characterise cells at one Liberty corner; write build/lib/CORNER/cells/CELL.lib and .json
    Liberty(LibertyArgs),
    /// Compare a written library with direct runs at points that it never saw; print signoff figures
    Unseen(UnseenArgs),
}

#[derive(Args)]
struct MergeArgs {
    #[command(flatten)]
    common: Common,
    /// Liberty corner: tt, ss or ff
    #[arg(long)]
    corner: String,
    /// Folder of the per-cell files, each CELL.lib (default: BUILD/lib/CORNER/cells)
    #[arg(long)]
    cells_dir: Option<PathBuf>,
    /// Library to write (default: BUILD/lib/CORNER/nipcharge_CORNER.lib)
    #[arg(long)]
    out: Option<PathBuf>,
}

#[derive(Args)]
struct LibertyArgs {
    #[command(flatten)]
    common: Common,
    /// Cells, already discovered
    #[arg(long = "cell", required = true)]
    cells: Vec<String>,
    /// Liberty corner: tt, ss or ff
    #[arg(long)]
    corner: String,
    /// "CELL GROUP": a timing group to leave out of the library, named as the unseen bench
    /// names it, for example "sg13g2_dlhrq_1 D from GATE hold_falling"
    #[arg(long = "leave-out")]
    leave_out: Vec<String>,
    /// Folder of committed axes, CELL.json for each cell: characterise on them with no trial points
    #[arg(long, conflicts_with = "write_grid")]
    grid: Option<PathBuf>,
    /// Refine the shipped grid and write the axes of every table to DIR/CELL.json
    #[arg(long, value_name = "DIR", requires = "run")]
    write_grid: Option<PathBuf>,
    /// The refining run, in words, for the grid files (e.g. "make liberty-grid at commit abc1234")
    #[arg(long, requires = "write_grid")]
    run: Option<String>,
    /// Folder of the per-cell CELL.lib and CELL.json (default: BUILD/lib/CORNER/cells)
    #[arg(long)]
    out: Option<PathBuf>,
    #[arg(long)]
    workers: Option<usize>,
}

#[derive(Args)]
struct UnseenArgs {
    #[command(flatten)]
    common: Common,
    /// Written libraries of one corner
    #[arg(long = "lib", required = true)]
    libs: Vec<PathBuf>,
    /// Models, temperature and supply to include ($SIGNOFF_HEADER); without it, the kit's
    /// corner library at the corner's section and temperature
    #[arg(long, requires = "netlist")]
    header: Option<PathBuf>,
    /// Netlist of the cells ($SIGNOFF_NETLIST; default: BUILD/netlist/CELL.sp of each cell)
    #[arg(long)]
    netlist: Option<PathBuf>,
    /// Liberty corner: tt, ss or ff
    #[arg(long)]
    corner: String,
    /// Supply of the run, which must be the shipped header's ($SIGNOFF_VDD)
    #[arg(long)]
    vdd: f64,
    /// Run folders
    #[arg(long)]
    runs: PathBuf,
    /// Every comparison, one a line
    #[arg(long)]
    points: Option<PathBuf>,
    /// Compare only the timing groups whose name starts so, for example "Q from CLK rising_edge"
    #[arg(long)]
    arc: Option<String>,
    /// Compare only the tables of this kind, for example fall_constraint
    #[arg(long)]
    table: Option<String>,
    /// Compare at these slews instead of the unseen points, as "constrained,related" in ps
    /// (input slew and load in ps and fF for a delay table)
    #[arg(long = "point-ps")]
    points_ps: Vec<String>,
    /// Check constraint points from these starts only: settled, other (default: both)
    #[arg(long = "start")]
    starts: Vec<String>,
    /// Exit with an error when a point is over the bound, as a planted fault's check needs
    #[arg(long)]
    strict: bool,
    #[arg(long)]
    workers: Option<usize>,
}

#[derive(Args)]
struct DiscoverArgs {
    #[command(flatten)]
    common: Common,
    /// Cells to discover
    #[arg(long = "cell", required = true)]
    cells: Vec<String>,
    /// SPICE netlist to read (default: the kit's standard-cell netlist)
    #[arg(long)]
    netlist: Option<PathBuf>,
}

#[derive(Args)]
struct QcritArgs {
    #[command(flatten)]
    common: Common,
    #[command(flatten)]
    strike: Strike,
    /// Cells, already discovered
    #[arg(long = "cell", required = true)]
    cells: Vec<String>,
    /// PROCESS,TEMPERATURE,VDD with its own histories after a colon, for example
    /// mos_tt,27,1.2:first,second,dss-50; without them it takes --history
    #[arg(long = "condition", default_value = "mos_tt,27,1.2")]
    conditions: Vec<String>,
    /// Histories of a condition that names none: first, second, dss-DUTY
    #[arg(long = "history", default_value = "first")]
    histories: Vec<String>,
    /// Parallel ngspice runs (default: all cores)
    #[arg(long)]
    workers: Option<usize>,
    /// Run every deck afresh, reading and writing no cache entry
    #[arg(long)]
    no_cache: bool,
    /// Output folder (default: BUILD/qcrit)
    #[arg(long)]
    out: Option<PathBuf>,
    /// Run each history once and bisect from the state saved before its strike, for the
    /// cells whose load claim verdict holds
    #[arg(long)]
    reuse_state: bool,
    /// Load claim verdicts that --reuse-state reads (default: BUILD/loadclaim/verdict.txt)
    #[arg(long)]
    verdicts: Option<PathBuf>,
}

#[derive(Args)]
struct FindingsArgs {
    #[command(flatten)]
    common: Common,
    /// Cells, already discovered
    #[arg(long = "cell", required = true)]
    cells: Vec<String>,
    /// Qcrit tables whose upset rows are listed
    #[arg(long = "table")]
    tables: Vec<PathBuf>,
    /// Report to write
    #[arg(long, default_value = "reports/findings.md")]
    out: PathBuf,
    /// The run that the report names, for example the make target and commit
    #[arg(long)]
    run: String,
}

#[derive(Args)]
struct ReplayArgs {
    #[command(flatten)]
    common: Common,
    /// Models, temperature and supply to include ($SIGNOFF_HEADER)
    #[arg(long)]
    header: PathBuf,
    /// Netlist of the cells to replay ($SIGNOFF_NETLIST)
    #[arg(long)]
    netlist: PathBuf,
    /// Process section, for example mos_tt
    #[arg(long)]
    corner: String,
    #[arg(long)]
    temperature: f64,
    #[arg(long)]
    vdd: f64,
    /// Qcrit table (default: BUILD/qcrit/qcrit.csv)
    #[arg(long)]
    table: Option<PathBuf>,
    /// PROCESS,TEMPERATURE,VDD:HISTORIES of each condition of the sample; the one of this
    /// condition gives the rows that the table must hold
    #[arg(long = "sample", required = true)]
    samples: Vec<String>,
    /// Run folders (default: BUILD/replay)
    #[arg(long)]
    runs: Option<PathBuf>,
    #[arg(long)]
    workers: Option<usize>,
}

#[derive(Args)]
struct LoadclaimArgs {
    #[command(flatten)]
    common: Common,
    #[command(flatten)]
    strike: Strike,
    /// Cells, already discovered
    #[arg(long = "cell", required = true)]
    cells: Vec<String>,
    /// PROCESS,TEMPERATURE,VDD of the study
    #[arg(long, default_value = "mos_tt,27,1.2")]
    condition: String,
    #[arg(long)]
    workers: Option<usize>,
    /// Run every deck afresh, reading and writing no cache entry
    #[arg(long)]
    no_cache: bool,
    /// Output folder (default: BUILD/loadclaim)
    #[arg(long)]
    out: Option<PathBuf>,
    /// Report to write
    #[arg(long, default_value = "reports/loadclaim.md")]
    report: PathBuf,
    /// The run that the report names, for example the make target and commit
    #[arg(long)]
    run: String,
}

#[derive(Args, Clone)]
struct Mapper {
    /// Yosys script
    #[arg(long, default_value = "synth/map.tcl")]
    script: PathBuf,
    /// Cell name pattern that Yosys must not pick, for a library with more cells than ours
    #[arg(long = "dont-use")]
    dont_use: Vec<String>,
}

impl Mapper {
    fn script(&self) -> Script {
        Script { path: self.script.clone(), dont_use: self.dont_use.clone() }
    }
}

#[derive(Args)]
struct MappingArgs {
    #[command(flatten)]
    common: Common,
    #[command(flatten)]
    mapper: Mapper,
    /// Liberty files, each mapped on its own
    #[arg(long = "lib", required = true)]
    libs: Vec<PathBuf>,
    /// Subcircuits that every mapped cell must have ($SIGNOFF_NETLIST)
    #[arg(long)]
    netlist: Option<PathBuf>,
    /// Work folder (default: BUILD/mapping)
    #[arg(long)]
    out: Option<PathBuf>,
}

#[derive(Args)]
struct PathsArgs {
    #[command(flatten)]
    common: Common,
    #[command(flatten)]
    mapper: Mapper,
    /// Liberty file to map with and to time
    #[arg(long)]
    lib: PathBuf,
    /// Models and temperature to include ($SIGNOFF_HEADER)
    #[arg(long)]
    header: PathBuf,
    /// Subcircuits of the mapped cells ($SIGNOFF_NETLIST)
    #[arg(long)]
    netlist: PathBuf,
    #[arg(long)]
    vdd: f64,
    /// Temperature of the header, C, which must be the library's
    #[arg(long)]
    temperature: f64,
    /// OpenSTA script
    #[arg(long, default_value = "tcl/paths.tcl")]
    tcl: PathBuf,
    /// Clock period, ps
    #[arg(long, default_value_t = 4000.0)]
    period_ps: f64,
    /// Table slew of the clock and the other inputs, ps
    #[arg(long, default_value_t = 100.0)]
    slew_ps: f64,
    /// Load on every output, fF
    #[arg(long, default_value_t = 10.0)]
    load_ff: f64,
    /// Work folder (default: BUILD/paths)
    #[arg(long)]
    out: Option<PathBuf>,
}

fn mapping(args: MappingArgs) -> Result<()> {
    let build = args.common.build_dir()?;
    let dir = args.out.unwrap_or_else(|| build.join("mapping"));
    let start = nipcharge::sim::cpu::own_and_children()?;
    let mut log = std::io::stderr();
    let figures = bench::mapping(&args.mapper.script(), &Design::shift(Path::new(".")), &args.libs, args.netlist.as_deref(), &dir, &mut log)?;
    eprintln!("mapping: {:.1} CPU-seconds", nipcharge::sim::cpu::own_and_children()? - start);
    print!("{figures}");
    Ok(())
}

fn paths(args: PathsArgs) -> Result<()> {
    let kit = args.common.kit()?;
    let build = args.common.build_dir()?;
    let dir = args.out.unwrap_or_else(|| build.join("paths"));
    std::fs::create_dir_all(&dir)?;
    let canonical = |path: &Path| std::fs::canonicalize(path).map_err(|e| Error(format!("{}: {e}", path.display())));
    let constraints = Constraints { period: args.period_ps * 1e-12, slew: args.slew_ps * 1e-12, load: args.load_ff * 1e-15 };
    if !(constraints.period > 0.0 && constraints.slew > 0.0 && constraints.load >= 0.0) {
        return Err(Error("the period and slew must be positive and the load not negative".to_string()));
    }
    let start = nipcharge::sim::cpu::own_and_children()?;
    let run = bench::paths::Bench {
        design: Design::shift(Path::new(".")),
        script: args.mapper.script(),
        tcl: canonical(&args.tcl)?,
        liberty: args.lib.clone(),
        header: canonical(&args.header)?,
        netlist: canonical(&args.netlist)?,
        vdd: args.vdd,
        temperature: args.temperature,
        constraints,
        dir: dir.clone(),
    };
    let pool = Pool::new(kit, dir.join("runs"), None, 1)?;
    let mut log = std::io::stderr();
    let compared = run.run(&pool, &mut log)?;
    eprintln!("paths: {:.1} CPU-seconds", nipcharge::sim::cpu::own_and_children()? - start);
    print!("{}", bench::paths::figures(&compared)?);
    Ok(())
}

fn workers(n: Option<usize>) -> usize {
    n.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)).max(1)
}

fn discover_cells(args: DiscoverArgs) -> Result<()> {
    let kit = args.common.kit()?;
    let (build, _) = args.common.absolute()?;
    let source = args.netlist.unwrap_or_else(|| kit.stdcell_spice());
    for name in &args.cells {
        let cell = read_cell(&source, name)?;
        let found = discover::discover(&cell)?;
        discover::write(&build, &cell, &found, &source)?;
        let nodes: Vec<&str> = found.storage.iter().map(|s| s.node.as_str()).collect();
        println!("{name}: {} loops, storage nodes {}", found.loops.len(), nodes.join(" "));
    }
    Ok(())
}

/// The storage scan of every cell at each condition, for the nets that upset or glitch the output.
fn scan_rows(
    pool: &Pool,
    kit: &Kit,
    build: &Path,
    decks: &Path,
    found: &[discover::Discovery],
    samples: &[(Condition, Vec<History>)],
    settings: &Settings,
) -> Result<BTreeMap<(String, usize), Vec<Target>>> {
    let models = Models::Kit { corner_lib: kit.corner_lib() };
    let mut upsets = BTreeMap::new();
    for (i, (condition, _)) in samples.iter().enumerate() {
        for f in found {
            let netlist = build.join("netlist").join(format!("{}.sp", f.cell));
            let scan = Scan { decks, models: &models, netlist: &netlist, condition, settings };
            let cell = read_cell(&netlist, &f.cell)?;
            let findings = scan.run(pool, &cell, f)?;
            let targets = scan_targets(f, &findings, condition.vdd)?;
            let glitches = targets.iter().filter(|t| t.kind == Kind::Glitch).count();
            println!(
                "{} {}: scan of {} states marked {} strikes; {} upset and {glitches} glitch rows",
                f.cell,
                condition.corner,
                findings.states.len(),
                findings.marked.len(),
                targets.len() - glitches
            );
            upsets.insert((f.cell.clone(), i), targets);
        }
    }
    Ok(upsets)
}

/// The model file's line of one row.
fn entry(
    row: &Row,
    settings: &Settings,
    periods: Option<usize>,
    placement: Option<table::Placement>,
    result: std::result::Result<table::Value, String>,
) -> table::Entry {
    table::Entry {
        cell: row.found.cell.clone(),
        node: row.target.net.clone(),
        kind: row.target.kind.name().to_string(),
        state: row.target.level,
        pins: pins_text(&row.target.pins),
        holds: pins_text(&row.target.holds),
        history: row.history.name(),
        duty: row.history.duty(),
        periods,
        corner: row.condition.corner.clone(),
        temperature: row.condition.temperature,
        vdd: row.condition.vdd,
        load_ff: settings.load * 1e15,
        tau_rise_ps: settings.tau_rise * 1e12,
        tau_fall_ps: settings.tau_fall * 1e12,
        placement,
        result,
    }
}

/// Rows of the cells that reuse their saved states: one deck runs each history of a target
/// once and saves its state, then one deck a row bisects from that state.
fn reused_rows(
    pool: &Pool,
    kit: &Kit,
    layout: &qcrit::Layout,
    groups: &[qcrit::Group],
    settings: &Settings,
    states: &Path,
) -> Result<Vec<table::Entry>> {
    let models = Models::Kit { corner_lib: kit.corner_lib() };
    let save = |g: &qcrit::Group| -> Result<Job> {
        let histories: Vec<(History, Option<usize>)> = g.histories.iter().map(|&h| (h, None)).collect();
        let deck = qcrit::deck::qcrit_deck(
            &layout.decks,
            g.found,
            &g.target,
            &g.condition,
            settings,
            &models,
            &layout.netlist(&g.found.cell),
            &histories,
            &qcrit::deck::Mode::Save { search: false },
        )?;
        Ok(Job { name: format!("save {}", g.label()), deck })
    };
    let jobs: Vec<Job> = groups.iter().map(save).collect::<Result<_>>()?;
    let judge = |g: &qcrit::Group, stdout: &str| -> Vec<std::result::Result<qcrit::Saved, String>> {
        match qcrit::record::parse(stdout) {
            Ok(out) => g.rows().iter().map(|row| qcrit::judge_saved(row, settings, &out, false)).collect(),
            Err(e) => g.rows().iter().map(|_| Err(e.0.clone())).collect(),
        }
    };
    let accept = |job: &Job, stdout: &str| -> Result<()> {
        let g = groups.iter().find(|g| format!("save {}", g.label()) == job.name).expect("job of a group");
        judge(g, stdout).into_iter().try_for_each(|s| s.map(|_| ()).map_err(Error))
    };

    // the restarts of every row whose history saved its state
    let mut rows = Vec::new();
    let mut restarts = Vec::new();
    let mut entries = Vec::new();
    for (g, result) in groups.iter().zip(pool.run_all_keeping(&jobs, accept)) {
        let (saved, placed) = match result {
            Ok(out) => (judge(g, &out.stdout), qcrit::placements(g, &out.stdout)),
            Err(e) => (g.histories.iter().map(|_| Err(e.0.clone())).collect(), vec![None; g.histories.len()]),
        };
        for ((row, saved), placement) in g.rows().into_iter().zip(saved).zip(placed) {
            match saved {
                Ok(saved) => {
                    let name: String = row.label().chars().map(|c| if c.is_ascii_alphanumeric() || c == '.' { c } else { '-' }).collect();
                    let file = states.join(format!("{name}.ic"));
                    files::write_atomic(&file, saved.state.text().as_bytes())?;
                    let restart = qcrit::deck::Restart { state: &saved.state, file: &file, window: saved.window };
                    let deck = qcrit::deck::restart_deck(
                        &layout.decks,
                        row.found,
                        &row.target,
                        &row.condition,
                        settings,
                        &models,
                        &layout.netlist(&row.found.cell),
                        row.history,
                        &restart,
                    )?;
                    restarts.push(Job { name: format!("restart {}", row.label()), deck });
                    rows.push((row, saved.periods, placement));
                }
                Err(reason) => {
                    println!("{}: miss, {reason}", row.label());
                    entries.push(entry(&row, settings, None, placement, Err(reason)));
                }
            }
        }
    }
    let accept = |job: &Job, stdout: &str| -> Result<()> {
        let (row, _, _) = rows.iter().find(|(r, _, _)| format!("restart {}", r.label()) == job.name).expect("restart of a row");
        qcrit::judge_restart(row, settings, stdout).map(|_| ()).map_err(Error)
    };
    for ((row, periods, placement), result) in rows.iter().zip(pool.run_all_keeping(&restarts, accept)) {
        let judged = result.map_err(|e| e.0).and_then(|out| qcrit::judge_restart(row, settings, &out.stdout));
        let result = judged.map(|(b, _)| table::Value { charge: b.value(), step: b.width(), iterations: b.iterations });
        match &result {
            Ok(v) => println!("{}: {:.4} fC from the saved state", row.label(), v.charge),
            Err(reason) => println!("{}: miss, {reason}", row.label()),
        }
        entries.push(entry(row, settings, *periods, placement.clone(), result));
    }
    Ok(entries)
}

fn qcrit_table(args: QcritArgs) -> Result<()> {
    let kit = args.common.kit()?;
    let (build, decks) = args.common.absolute()?;
    let settings = args.strike.settings()?;
    let defaults: Vec<History> = args.histories.iter().map(|h| History::parse(h)).collect::<Result<_>>()?;
    let samples: Vec<(Condition, Vec<History>)> =
        args.conditions.iter().map(|c| qcrit::parse_sample(c, &defaults)).collect::<Result<_>>()?;
    let corners = kit.process_corners()?;
    for (c, _) in &samples {
        if !corners.contains(&c.corner) {
            return Err(Error(format!("process corner {} is not in {}", c.corner, kit.corner_lib().display())));
        }
    }
    let found: Vec<discover::Discovery> = args.cells.iter().map(|c| discover::read(&build, c)).collect::<Result<_>>()?;

    // the cells that reuse their saved states
    let reusing = if args.reuse_state {
        let path = args.verdicts.clone().unwrap_or_else(|| build.join("loadclaim").join("verdict.txt"));
        let text = std::fs::read_to_string(&path).map_err(|e| Error(format!("{}: {e}; make loadclaim writes it", path.display())))?;
        let holding = loadclaim::holding_cells(&text, &path.display().to_string())?;
        for f in &found {
            if !holding.contains(&f.cell) {
                println!("{}: the load claim does not hold, so every step runs the full history", f.cell);
            }
        }
        holding
    } else {
        Vec::new()
    };
    let cache = if args.no_cache { None } else { Some(build.join("cache")) };
    let pool = Pool::new(kit.clone(), build.join("runs"), cache, workers(args.workers))?.reporting("qcrit");
    let upsets = scan_rows(&pool, &kit, &build, &decks, &found, &samples, &settings)?;

    // one deck for every history of a target and condition
    let out = args.out.unwrap_or_else(|| build.join("qcrit"));
    let (saved_groups, groups): (Vec<_>, Vec<_>) =
        qcrit::groups(&found, &samples, &upsets).into_iter().partition(|g| reusing.contains(&g.found.cell));
    let layout = qcrit::Layout { decks: decks.clone(), build: build.clone() };
    let mut entries = reused_rows(&pool, &kit, &layout, &saved_groups, &settings, &out.join("states"))?;
    let jobs: Vec<Job> = groups
        .iter()
        .map(|g| {
            let deck = qcrit::search_deck(&decks, g, &settings, &kit.corner_lib(), &layout.netlist(&g.found.cell))?;
            Ok(Job { name: g.label(), deck })
        })
        .collect::<Result<_>>()?;
    let accept = |job: &Job, stdout: &str| -> Result<()> {
        let group = groups.iter().find(|g| g.label() == job.name).expect("job of a group");
        for judged in qcrit::judge_group(group, &settings, stdout) {
            judged.map_err(Error)?;
        }
        Ok(())
    };
    let results = pool.run_all_keeping(&jobs, accept);

    // rows and misses
    let mut misses = entries.iter().filter(|e| e.result.is_err()).count();
    for (group, result) in groups.iter().zip(results) {
        let (judged, placed) = match result {
            Ok(out) => (qcrit::judge_group(group, &settings, &out.stdout), qcrit::placements(group, &out.stdout)),
            Err(e) => (group.histories.iter().map(|_| Err(e.0.clone())).collect(), vec![None; group.histories.len()]),
        };
        for ((row, judged), placement) in group.rows().iter().zip(judged).zip(placed) {
            let periods = judged.as_ref().ok().and_then(|j| j.periods);
            let result = judged.map(|j| table::Value { charge: j.bracket.value(), step: j.bracket.width(), iterations: j.bracket.iterations });
            match &result {
                Ok(v) => println!("{}: {:.4} fC", row.label(), v.charge),
                Err(reason) => {
                    misses += 1;
                    println!("{}: miss, {reason}", row.label());
                }
            }
            entries.push(entry(row, &settings, periods, placement, result));
        }
    }
    table::write(&out, &entries)?;
    println!("{} rows, {} misses; wrote {}", entries.len() - misses, misses, out.join("qcrit.csv").display());
    Ok(())
}

fn findings_report(args: FindingsArgs) -> Result<()> {
    let kit = args.common.kit()?;
    let (build, _) = args.common.absolute()?;
    let found: Vec<discover::Discovery> = args.cells.iter().map(|c| discover::read(&build, c)).collect::<Result<_>>()?;

    // shipped libraries, each dumped for the Python cross-check
    let dump_dir = build.join("findings");
    std::fs::create_dir_all(&dump_dir)?;
    let mut corners = Vec::new();
    for corner in LIBERTY_CORNERS {
        let library = Library::read(&kit.stdcell_liberty(corner.library))?;
        let mut shipped = BTreeMap::new();
        for f in &found {
            shipped.insert(f.cell.clone(), findings::shipped(library.cell(&f.cell)?));
        }
        let dump = serde_json::to_string_pretty(&liberty::dump(&library, &args.cells))? + "\n";
        files::write_atomic(&dump_dir.join(format!("{}.json", corner.name)), dump.as_bytes())?;
        corners.push((corner, shipped));
    }

    // directions from the CDL
    let mut pininfo = BTreeMap::new();
    for f in &found {
        let (_, info) = cdl::read_cell(&kit.stdcell_cdl(), &f.cell)?;
        let rails = [f.vdd.clone(), f.vss.clone()];
        pininfo.insert(f.cell.clone(), cdl::direction_mismatches(&info, &f.inputs, &f.outputs, &rails));
    }

    let mut tables = Vec::new();
    for path in &args.tables {
        tables.push((path.display().to_string(), table::read(path)?));
    }
    let text = findings::report(&findings::Sources { run: &args.run, cells: &found, corners, pininfo, tables })?;
    files::write_atomic(&args.out, text.as_bytes())?;
    println!("wrote {}", args.out.display());
    Ok(())
}

fn replay(args: ReplayArgs) -> Result<()> {
    let kit = args.common.kit()?;
    let (build, decks) = args.common.absolute()?;
    let condition = Condition { corner: args.corner, temperature: args.temperature, vdd: args.vdd };
    let mut histories = None;
    for text in &args.samples {
        let (c, h) = qcrit::parse_sample(text, &[])?;
        if c == condition {
            histories = Some(h);
        }
    }
    let Some(histories) = histories else {
        return Err(Error(format!("no --sample names {} at {} C and {} V", condition.corner, condition.temperature, condition.vdd)));
    };
    let canonical = |path: &Path| std::fs::canonicalize(path).map_err(|e| Error(format!("{}: {e}", path.display())));
    let replay = Replay {
        decks,
        build: build.clone(),
        header: canonical(&args.header)?,
        netlist: canonical(&args.netlist)?,
        table: args.table.unwrap_or_else(|| default_table(&build)),
        condition,
        histories,
    };
    let pool = Pool::new(kit, args.runs.unwrap_or_else(|| build.join("replay")), None, workers(args.workers))?.reporting("replay");
    let mut log = std::io::stderr();
    let figures = replay.run(&pool, &mut log)?;
    log.flush()?;
    print!("{}", figures.print());
    Ok(())
}

fn load_claim(args: LoadclaimArgs) -> Result<()> {
    let kit = args.common.kit()?;
    let (build, decks) = args.common.absolute()?;
    let settings = args.strike.settings()?;
    let condition = Condition::parse(&args.condition)?;
    if !kit.process_corners()?.contains(&condition.corner) {
        return Err(Error(format!("process corner {} is not in {}", condition.corner, kit.corner_lib().display())));
    }
    let found: Vec<discover::Discovery> = args.cells.iter().map(|c| discover::read(&build, c)).collect::<Result<_>>()?;
    let tt = LIBERTY_CORNERS.iter().find(|c| c.name == "tt").expect("the tt Liberty corner");
    let loads = loadclaim::load_axis(&Library::read(&kit.stdcell_liberty(tt.library))?)?;
    let out = args.out.unwrap_or_else(|| build.join("loadclaim"));
    let models = Models::Kit { corner_lib: kit.corner_lib() };
    let start = nipcharge::sim::cpu::own_and_children()?;

    // the sample at every load
    let cache = if args.no_cache { None } else { Some(build.join("cache")) };
    let pool = Pool::new(kit.clone(), build.join("runs"), cache, workers(args.workers))?.reporting("loadclaim");
    let states = out.join("states");
    let netlists = build.join("netlist");
    let runs = loadclaim::Runs {
        pool: &pool,
        decks: &decks,
        models: &models,
        netlists: &netlists,
        states: &states,
        condition: &condition,
        settings: &settings,
    };
    let measured = runs.measure(&found, loads)?;
    for p in &measured.points {
        println!(
            "{} {} storing {} at {:.0} fF: Qcrit {:.4} fC full, {:.4} fC reused; clock-to-Q {:.2} ps full, {:.2} ps reused",
            p.cell,
            p.node,
            p.state,
            p.load * 1e15,
            p.qcrit_full,
            p.qcrit_reused,
            p.delay_full * 1e12,
            p.delay_reused * 1e12
        );
    }
    for (_, reason) in &measured.misses {
        println!("miss: {reason}");
    }
    loadclaim::write_csv(&out.join("loadclaim.csv"), &measured.points)?;

    // verdicts, with every cell that has no point at all
    let mut verdicts = loadclaim::verdicts(&measured.points)?;
    loadclaim::mark(&mut verdicts, &measured.points, &measured.misses, loads[0]);
    let mut verdict = loadclaim::verdict_text(&verdicts);
    for f in &found {
        if !verdicts.iter().any(|v| v.cell == f.cell) {
            verdict.push_str(&format!("{} fails: no point of the cell was measured\n", f.cell));
        }
    }
    print!("{verdict}");
    files::write_atomic(&out.join("verdict.txt"), verdict.as_bytes())?;

    // cost of one DSS row with and without the saved state, alone and outside the cache
    let single = Pool::new(kit, build.join("runs-cost"), None, 1)?;
    let (i, target) = loadclaim::sample(&found).into_iter().next().expect("a sample row, since the study measured one");
    let cost = loadclaim::Runs { pool: &single, ..runs };
    let (with, without) = cost.reuse_cost(&found[i], &target)?;
    println!("one DSS row: {with:.1} CPU-seconds with the saved state, {without:.1} from the full history");

    let cpu_minutes = (nipcharge::sim::cpu::own_and_children()? - start) / 60.0;
    let figures = loadclaim::ReportFigures {
        history: loadclaim::HISTORY.name(),
        condition: format!("{} at {} C and {} V", condition.corner, condition.temperature, condition.vdd),
        cpu_minutes,
        reuse: Some((with, without)),
    };
    let text = loadclaim::report(&measured.points, &verdicts, &args.run, &figures)?;
    files::write_atomic(&args.report, text.as_bytes())?;
    println!("{} points, {} misses, {cpu_minutes:.1} CPU-minutes; wrote {} and {}", measured.points.len(), measured.misses.len(), out.join("loadclaim.csv").display(), args.report.display());
    Ok(())
}

fn merge_corner(args: MergeArgs) -> Result<()> {
    let kit = args.common.kit()?;
    let corner = liberty_corner(&args.corner)?;
    let folder = args.common.build.join("lib").join(corner.name);
    let cells_dir = args.cells_dir.unwrap_or_else(|| folder.join("cells"));
    let out = args.out.unwrap_or_else(|| folder.join(format!("nipcharge_{}.lib", corner.name)));

    // every CELL.lib of the folder, in name order
    let listing = std::fs::read_dir(&cells_dir).map_err(|e| Error(format!("{}: {e}", cells_dir.display())))?;
    let mut paths = Vec::new();
    for entry in listing {
        let path = entry?.path();
        if path.extension().is_some_and(|e| e == "lib") && path.is_file() {
            paths.push(path);
        }
    }
    paths.sort();
    if paths.is_empty() {
        return Err(Error(format!("{} holds no cell file (CELL.lib)", cells_dir.display())));
    }
    let mut cells = Vec::new();
    for path in &paths {
        let text = std::fs::read_to_string(path).map_err(|e| Error(format!("cannot read {}: {e}", path.display())))?;
        cells.push((path.display().to_string(), text));
    }

    let name = format!("nipcharge_{}", corner.name);
    let text = liberty::write::merge_sources(&kit.stdcell_liberty(corner.library), &name, &cells)?;
    files::write_atomic(&out, text.as_bytes())?;
    println!("{name}: {} cells under the header of {}; wrote {}", cells.len(), corner.library, out.display());
    Ok(())
}

fn liberty_corner(name: &str) -> Result<&'static nipcharge::kit::LibertyCorner> {
    LIBERTY_CORNERS
        .iter()
        .find(|c| c.name == name)
        .ok_or_else(|| Error(format!("Liberty corner {name} is none of {}", LIBERTY_CORNERS.map(|c| c.name).join(", "))))
}

fn liberty_cells(args: LibertyArgs) -> Result<()> {
    let kit = args.common.kit()?;
    let (build, decks) = args.common.absolute()?;
    let corner = liberty_corner(&args.corner)?;
    let header = Library::read(&kit.stdcell_liberty(corner.library))?.header;
    let electrical = Electrical::of(corner.name, &header)?;
    if !kit.process_corners()?.contains(&electrical.process) {
        return Err(Error(format!("process corner {} is not in {}", electrical.process, kit.corner_lib().display())));
    }
    // every cell's committed axes before any run
    let mut grids = Vec::new();
    for cell in &args.cells {
        grids.push(args.grid.as_deref().map(|dir| GridFile::read(dir, cell, corner.name)).transpose()?);
    }

    let models = Models::Kit { corner_lib: kit.corner_lib() };
    let out = args.out.clone().unwrap_or_else(|| build.join("lib").join(corner.name).join("cells"));
    std::fs::create_dir_all(&out)?;
    let lef = kit.stdcell_lef();
    // one run folder for each corner, so that the corners of make library can run side by side
    let pool = Pool::new(kit, build.join("runs").join(format!("liberty-{}", corner.name)), Some(build.join("cache")), workers(args.workers))?.reporting("liberty");

    let mut leave_out: Vec<(String, String)> = Vec::new();
    for text in &args.leave_out {
        match text.split_once(' ') {
            Some((cell, group)) if args.cells.iter().any(|c| c == cell) && !group.trim().is_empty() => {
                leave_out.push((cell.to_string(), group.trim().to_string()))
            }
            _ => return Err(Error(format!("--leave-out '{text}' is not one of the cells followed by a timing group"))),
        }
    }

    for (cell, grid) in args.cells.iter().zip(&grids) {
        let start = nipcharge::sim::cpu::own_and_children()?;
        let found = discover::read(&build, cell)?;
        let netlist = build.join("netlist").join(format!("{cell}.sp"));
        let bench = Bench { decks: &decks, found: &found, netlist: &netlist, models: &models, electrical: &electrical };
        let area = liberty::lef::lef_area(&lef, cell)?;
        let left: Vec<String> = leave_out.iter().filter(|(c, _)| c == cell).map(|(_, g)| g.clone()).collect();
        let axes = grid.as_ref().map_or(Axes::Refined, Axes::Committed);
        let Characterised { model, axes: ran } = characterise(&bench, &pool, &header, area, &left, axes)?;
        files::write_atomic(&out.join(format!("{cell}.json")), serde_json::to_string_pretty(&model)?.as_bytes())?;
        files::write_atomic(&out.join(format!("{cell}.lib")), liberty::write::write_cell(&model, &header)?.as_bytes())?;
        let cpu_minutes = (nipcharge::sim::cpu::own_and_children()? - start) / 60.0;
        for point in &model.added_points {
            println!("{cell}: {point}");
        }
        let written = out.join(format!("{cell}.lib"));
        match grid {
            Some(grid) => println!("{cell} at {}: on the axes of {}, {cpu_minutes:.1} CPU-minutes; wrote {}", corner.name, grid.path.display(), written.display()),
            None => println!("{cell} at {}: {} grid points added, {cpu_minutes:.1} CPU-minutes; wrote {}", corner.name, model.added_points.len(), written.display()),
        }
        if let (Some(dir), Some(run)) = (&args.write_grid, &args.run) {
            let file = GridFile {
                generator: format!("nipcharge liberty --corner {} --write-grid {}", corner.name, dir.display()),
                run: run.clone(),
                cell: cell.clone(),
                corner: corner.name.to_string(),
                tables: ran,
                path: PathBuf::new(),
            };
            println!("{cell} at {}: axes of {} tables; wrote {}", corner.name, file.tables.len(), file.write(dir)?.display());
        }
    }
    Ok(())
}

/// The tables, points and starts that the unseen bench's options ask for.
fn unseen_selection(args: &UnseenArgs) -> Result<unseen::Selection> {
    let mut selection = unseen::Selection { kind: args.table.clone(), ..Default::default() };
    if !args.points_ps.is_empty() {
        if args.table.is_none() {
            return Err(Error("--point-ps needs --table, since delay and constraint tables read a point in different units".into()));
        }
        let mut points = Vec::new();
        for text in &args.points_ps {
            let parsed: Vec<f64> = text.split(',').map(|v| v.trim().parse::<f64>()).collect::<std::result::Result<_, _>>().map_err(|e| Error(format!("--point-ps {text}: {e}")))?;
            let [x, y] = parsed[..] else { return Err(Error(format!("--point-ps {text} is not two figures"))) };
            let scale = if args.table.as_deref().is_some_and(|k| k.starts_with("cell_") || k.ends_with("_transition")) { 1e-15 } else { 1e-12 };
            points.push((x * 1e-12, y * scale));
        }
        selection.points = Some(points);
    }
    if !args.starts.is_empty() {
        selection.starts = args.starts.iter().map(|s| Start::parse(s)).collect::<Result<_>>()?;
    }
    Ok(selection)
}

fn unseen_points(args: UnseenArgs) -> Result<()> {
    let kit = args.common.kit()?;
    let (build, decks) = args.common.absolute()?;
    let corner = liberty_corner(&args.corner)?;
    let header = Library::read(&kit.stdcell_liberty(corner.library))?.header;
    let electrical = Electrical::of(corner.name, &header)?;
    if (args.vdd - electrical.vdd).abs() > 1e-9 {
        return Err(Error(format!("the run's supply is {} V and the {} header's {} V", args.vdd, corner.name, electrical.vdd)));
    }
    let canonical = |path: &Path| std::fs::canonicalize(path).map_err(|e| Error(format!("{}: {e}", path.display())));
    let models = match &args.header {
        Some(header) => Models::Header(canonical(header)?),
        None => Models::Kit { corner_lib: kit.corner_lib() },
    };
    let shared = args.netlist.as_deref().map(canonical).transpose()?;
    let pool = Pool::new(kit, args.runs.clone(), None, workers(args.workers))?.reporting("unseen");
    let selection = unseen_selection(&args)?;

    let mut comparisons = Vec::new();
    let mut checks = Vec::new();
    for path in &args.libs {
        let library = Library::read(path)?;
        if library.cells.is_empty() {
            return Err(Error(format!("{} holds no cell", path.display())));
        }
        for cell in &library.cells {
            let found = discover::read(&build, &cell.name)?;
            let netlist = shared.clone().unwrap_or_else(|| build.join("netlist").join(format!("{}.sp", cell.name)));
            let bench = Bench { decks: &decks, found: &found, netlist: &netlist, models: &models, electrical: &electrical };
            let written = unseen::chosen(unseen::written_arcs(cell)?, args.arc.as_deref());
            let (compared, checked) = unseen::compare_cell(&bench, &pool, &written, &selection)?;
            comparisons.extend(compared);
            checks.extend(checked);
        }
    }
    if let Some(points) = &args.points {
        let lines: String = comparisons.iter().map(|c| c.line()).chain(checks.iter().map(|c| c.line())).map(|l| l + "\n").collect();
        files::write_atomic(points, lines.as_bytes())?;
    }
    for check in checks.iter().filter(|c| c.over_bound()) {
        println!("over the bound: {}", check.line());
    }
    let figures = unseen::Figures::of(&comparisons, &checks);
    print!("{}", figures.print());
    if args.arc.is_some() && comparisons.is_empty() && checks.is_empty() {
        return Err(Error(format!("no timing group of the libraries starts with '{}'", args.arc.unwrap_or_default())));
    }
    if args.strict && figures.over_bound > 0 {
        return Err(Error(format!("{} of {} unseen points are over the bound", figures.over_bound, figures.points)));
    }
    Ok(())
}

fn main() -> ExitCode {
    let done = match Cli::parse().command {
        Command::Discover(args) => discover_cells(args),
        Command::Qcrit(args) => qcrit_table(args),
        Command::Findings(args) => findings_report(args),
        Command::Replay(args) => replay(args),
        Command::Loadclaim(args) => load_claim(args),
        Command::Mapping(args) => mapping(args),
        Command::Paths(args) => paths(args),
        Command::Merge(args) => merge_corner(args),
        Command::Liberty(args) => liberty_cells(args),
        Command::Unseen(args) => unseen_points(args),
    };
    match done {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("nipcharge: {e}");
            ExitCode::FAILURE
        }
    }
}
